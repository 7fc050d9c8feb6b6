* ------------------------------------------------------------------------------
* vco.spice  Transformer-coupled Colpitts VCO with source degeneration
* ------------------------------------------------------------------------------
* The buffer input is AC coupled, so the T2 secondary centre tap goes to vss.
* On vbias it loaded the filter with the winding and both coupling caps and
* held the gate bias low for the first microsecond after enable.

.subckt vco vdd vss vbias vctrl_int b0 b1 b2 b3 buf_p buf_n

* ---------------------------------------------------------------- core
xcore d_p d_n g_p g_n s_p s_n vctrl_int b0 b1 b2 b3 vdd vss vco_core

* ---------------------------------------------------------------- transformers
xt1 d_p d_n vdd g_p g_n vbias xfmr_t1
xt2 s_p s_n ct_s buf_p buf_n vss xfmr_t2

* ---------------------------------------------------------------- degeneration
* 130 ohm holds the average core current while oscillating near its value
* at rest, and lifts the sources by 0.3 to 0.5 V, which the varactor length
* allows for.
xrdeg ct_s vss vss rppd w=10u l=4.7u m=1 b=0

.ends vco
