* ------------------------------------------------------------------------------
* vco.spice  Transformer-coupled Colpitts VCO with source degeneration
* ------------------------------------------------------------------------------
* The buffer input is AC coupled, so the T2 secondary centre tap goes to vss.
* On vbias it loaded the filter with the winding and both coupling caps and
* held the gate bias low for the first microsecond after enable.
* The drain centre tap is fed through rfeed. Its drop grows with the core
* current, so the drain swing, and with it the gate-drain stress, stops
* growing at the fast corner while the slow corner keeps its headroom.

.subckt vco vdd vss vbias vctrl_int b0 b1 b2 b3 buf_p buf_n

* ---------------------------------------------------------------- core
xcore d_p d_n g_p g_n s_p s_n vctrl_int b0 b1 b2 b3 vdd vss vco_core

* ---------------------------------------------------------------- transformers
xt1 d_p d_n ct_d g_p g_n vbias xfmr_t1
xrfeed vdd ct_d vss rppd w=20u l=7u m=1 b=0
xt2 s_p s_n ct_s buf_p buf_n vss xfmr_t2

* ---------------------------------------------------------------- degeneration
* 40 ohm sets the rest current from the replica and keeps the sources near
* 0.13 V, so the gate bias stays below 0.85 V at the slow corners.
xrdeg ct_s vss vss rppd w=10u l=1.45u m=1 b=0

.ends vco
