* ------------------------------------------------------------------------------
* lo10g.spice  Top level of the 10 GHz LO macro, analog part
* ------------------------------------------------------------------------------
* lo_cal is co-simulated by the bench; its outputs arrive on the *_l ports and
* reach the analog blocks through sg13g2 standard-cell drivers.
* vdd_vco feeds only the T1 drain centre tap, so the core current is read there.

.subckt lo10g vdd vdd_vco vss en bypass_l hold_l band_l0 band_l1 band_l2 band_l3
+ vctrl lo_p lo_n div_clk div_out

* ---------------------------------------------------------------- logic drivers
xdrv_bypass  bypass  bypass_l vdd vss sg13g2_buf_2
xdrv_hold    hold    hold_l   vdd vss sg13g2_buf_2
xdrv_band0   b0      band_l0  vdd vss sg13g2_buf_2
xdrv_band1   b1      band_l1  vdd vss sg13g2_buf_2
xdrv_band2   b2      band_l2  vdd vss sg13g2_buf_2
xdrv_band3   b3      band_l3  vdd vss sg13g2_buf_2
xdrv_div_out div_out div_clk  vdd vss sg13g2_buf_4

* ---------------------------------------------------------------- references
xref    vdd vss en bypass vbias ibias_buf ibias_div1 ibias_div2 ibias_conv vp vpf bias_ref
xfilter vp vpf bypass en vdd vss bias_filter
xhold   vdd vss en hold vctrl vctrl_int vctrl_hold

* ---------------------------------------------------------------- oscillator
xvco vdd_vco vss vbias vctrl_int b0 b1 b2 b3 buf_p buf_n vco

* ---------------------------------------------------------------- buffer and divider
xbuf buf_p buf_n out_p out_n lo_p lo_n ibias_buf vdd vss cml_buffer
xdiv out_p out_n div_clk ibias_div1 ibias_div2 ibias_conv en vdd vss div32

.ends lo10g
