* ref_start  Reference start-up after a supply ramp and an enable step
* ------------------------------------------------------------------------------
* ref_start.sp  Bias and hold references, ramp and enable step
* ------------------------------------------------------------------------------

.include sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* ---------------------------------------------------------------- supply
* Ramp from 0 with en high, then en low at 12.5 us and an en step at 14.5 us.
* The bypass is released 20 ns after en, the shortest the logic gives.
vsupply vdd 0 pwl(0 0 10u {vdd})
vsupplyref vddref 0 pwl(0 0 10u {vdd})

* ---------------------------------------------------------------- inputs
ven   en_src   0 pwl(0 0 10u {vdd} 12.5u {vdd} 12.5001u 0 14.5u 0 14.5001u {vdd})
vbyp  byp_src  0 pwl(0 0 14.5u 0 14.5001u {vdd} 14.52u {vdd} 14.5201u 0)
vhold hold_src 0 pwl(0 0 10u {vdd})
rens  en_src   en_a   50
rbyps byp_src  byp_a  50
rhlds hold_src hold_a 50
xbufen   en     en_a   vdd 0 sg13g2_buf_1
xbufbyp  bypass byp_a  vdd 0 sg13g2_buf_1
xbufhold hold   hold_a vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------- blocks
xref    vddref 0 en bypass vbias ibias_buf ibias_div1 ibias_div2 ibias_conv vp vpf bias_ref
xfilter vp vpf bypass en vddref 0 bias_filter
xhold   vdd 0 en hold vctrl vctrl_int vctrl_hold
xvar1 0 vctrl_int 0 0 sg13_lv_nmos w=20u l=0.25u ng=10 m=1 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xvar2 0 vctrl_int 0 0 sg13_lv_nmos w=20u l=0.25u ng=10 m=1 as=4.4p ad=3.8p ps=28.4u pd=23.8u

* ---------------------------------------------------------------- loads
vprobe ibias_buf probe 0
xload1 probe     probe     0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xload2 ibias_div1 ibias_div1 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xload3 ibias_div2 ibias_div2 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xload4 ibias_conv ibias_conv 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xgate1 0 vbias 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 m=1 as=8.2p ad=7.6p ps=52.2u pd=47.6u
xgate2 0 vbias 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 m=1 as=8.2p ad=7.6p ps=52.2u pd=47.6u
rvctrl vctrl_src vctrl 10k
cvctrl vctrl 0 20p
vvctrl vctrl_src 0 0.3

* ---------------------------------------------------------------- run
.save v(en) v(vdd) v(vbias) v(vctrl_int) i(vprobe) @n.xref.xms4.nsg13_lv_nmos[ids]
.tran 1n 21u

.control
set num_threads=1
run

* levels after the ramp and after the en step
let ramp_i = -1
let ramp_v = -1
let step_i = -1
let step_v = -1
let vbias_end = -1
let kick = -1
meas tran ramp_i    avg i(vprobe)    from=11.4u to=11.5u
meas tran ramp_v    avg v(vctrl_int) from=11.4u to=11.5u
meas tran step_i    avg i(vprobe)    from=15.4u to=15.5u
meas tran step_v    avg v(vctrl_int) from=15.4u to=15.5u
meas tran vbias_end avg v(vbias)     from=20.8u to=20.9u
meas tran kick      avg @n.xref.xms4.nsg13_lv_nmos[ids] from=15.4u to=15.5u

* timing from the en step
let en_at = -1
let i90_at = -1
let vbias_20 = -1
meas tran supply find v(vdd) at=20u
let half = supply / 2
meas tran en_at when v(en)=half rise=last
let i90 = 0.9 * step_i
meas tran i90_at when i(vprobe)=i90 rise=last
let t20 = en_at + 20n
meas tran vbias_20 find v(vbias) at=t20

* figures
if step_i > 0
  let ramp_ratio = ramp_i / step_i
  echo "ramp_ratio = $&ramp_ratio"
end
if step_v > 0.1
  let hold_ramp_ratio = ramp_v / step_v
  echo "hold_ramp_ratio = $&hold_ramp_ratio"
  echo "hold_v = $&step_v"
end
if vbias_20 > 0
  let vbias_error_20ns_pct = 100 * (vbias_20 - vbias_end) / vbias_end
  echo "vbias_error_20ns_pct = $&vbias_error_20ns_pct"
end
if kick > -0.5
  let startup_leg_ua = 1e6 * kick
  echo "startup_leg_ua = $&startup_leg_ua"
end
if i90_at > en_at
  let ref_90pct_ns = 1e9 * (i90_at - en_at)
  echo "ref_90pct_ns = $&ref_90pct_ns"
end
echo
shell sh $ROOT/tools/cpu_time.sh
.endc
.end
