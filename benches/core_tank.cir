* ------------------------------------------------------------------------------
* core_tank.cir  VCO on its bias path, kicked, for band and Vctrl points
* ------------------------------------------------------------------------------
* Every band and Vctrl point of the tuning, agreement and calibration benches
* runs on this circuit, so their frequencies come from the same network.

* ---------------------------------------------------------------- supplies
vdd vdd 0 {vdd}

* ---------------------------------------------------------------- logic inputs
* en high and the bypass released, so every point starts from the settled bias.
* en and the bypass are PWL sources so that a wake run can step them.
ven_src  en_src   0 pwl(0 {vdd} 1 {vdd})
vbyp_src byp_src  0 pwl(0 0 1 0)
vhld_src hold_src 0 0
ren      en_src   en_in   50
rbyp     byp_src  byp_in  50
rhld     hold_src hold_in 50
xen_buf  en       en_in   vdd 0 sg13g2_buf_1
xbyp_buf bypass   byp_in  vdd 0 sg13g2_buf_1
xhld_buf hold     hold_in vdd 0 sg13g2_buf_1

vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
rband0 band0 band0_in 50
rband1 band1 band1_in 50
rband2 band2 band2_in 50
rband3 band3 band3_in 50
xdrv0  b0 band0_in vdd 0 sg13g2_buf_1
xdrv1  b1 band1_in vdd 0 sg13g2_buf_1
xdrv2  b2 band2_in vdd 0 sg13g2_buf_1
xdrv3  b3 band3_in vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------- bias path and tuning input
xref    vdd 0 en bypass vbias ibias_buf ibias_div1 ibias_div2 ibias_conv vp vpf bias_ref
xfilter vp vpf bypass en vdd 0 bias_filter
xhold   vdd 0 en hold vctrl vctrl_int vctrl_hold
vctrl   vctrl_src 0 0.3
rctrl   vctrl_src vctrl 10k
cctrl   vctrl 0 20p
xload2  ibias_div2 ibias_div2 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xload3  ibias_conv ibias_conv 0 0 sg13_lv_nmos w=1u l=0.5u ng=1

* ---------------------------------------------------------------- oscillator
xvco vdd 0 vbias vctrl_int b0 b1 b2 b3 buf_p buf_n vco

* A 30 ps kick starts every point near its own swing, so the read window opens
* at 3 ns. The envelope check below decides whether the point oscillates.
ikick xvco.d_p xvco.d_n dc 0 pulse(0 1m 10p 10p 10p 30p 1)

* Noise input across the tank: .noise refers every source to this current.
itank xvco.d_p xvco.d_n dc 0 ac 1

* ---------------------------------------------------------------- buffer and first divider
xbuf  buf_p buf_n out_p out_n lo_p lo_n ibias_buf vdd 0 cml_buffer
clo_p lo_p 0 30f
clo_n lo_n 0 30f
xdiv  out_p out_n div_p div_n ibias_div1 vdd 0 cml_div2
