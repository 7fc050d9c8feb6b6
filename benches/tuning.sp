lo10g tuning: tank frequency over band codes 0 to 15 and Vctrl 0.3, 0.6 and 0.9 V
* ------------------------------------------------------------------------------
* tuning.sp  Band and Vctrl sweep of the VCO with its buffer
* ------------------------------------------------------------------------------
.include spice/vco.spice

* ---------------------------------------------------------------- supplies
vdd vdd 0 {vdd}

* ---------------------------------------------------------------- gate bias
* Stand-in for the reference and its filter: the reference output is the gate
* of a 1/50 copy of M1 over a 12 kohm copy of rdeg, here fed 23 uA from an
* ideal source, so vbias tracks the corner (0.96 V at tt). It reaches the
* centre tap through 10 kohm with the filter's 0.5 pF on the node.
ibias  vdd vbias_src 23u
xmrep  vbias_src vbias_src rep_src 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u m=1
xrrep  rep_src 0 0 rppd w=0.5u l=24u m=1 b=0
rbias  vbias_src vbias 10k
cbias  vbias 0 0.5p

* ---------------------------------------------------------------- tuning input
vctrl  vctrl 0 0.6
rctrl  vctrl vctrl_int 10k
cctrl  vctrl_int 0 20p

* ---------------------------------------------------------------- band bits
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

* ---------------------------------------------------------------- oscillator
xvco vdd 0 vbias vctrl_int b0 b1 b2 b3 buf_p buf_n vco

* A 30 ps current kick across the tank starts it near its final swing, so
* every point settles within 2 ns.
ikick xvco.d_p xvco.d_n dc 0 pulse(0 4m 10p 10p 10p 30p 1)

* Noise input across the tank: .noise refers every source to this current.
itank xvco.d_p xvco.d_n dc 0 ac 1

* ---------------------------------------------------------------- buffer load
* The buffer reference takes 20 uA from a source through 100 kohm.
vibias ibias_src 0 2.45
ribias ibias_src ibias 100k
xbuf   buf_p buf_n out_p out_n lo_p lo_n ibias vdd 0 cml_buffer
clo_p  lo_p 0 30f
clo_n  lo_n 0 30f
cout_p out_p 0 20f
cout_n out_n 0 20f

* ---------------------------------------------------------------- winding Q
* T1 drain winding alone, driven end to end with the gate winding open.
vwind  wind_a 0 dc 0 ac 1
xwind  wind_a 0 wind_ct wind_gp wind_gn 0 xfmr_t1

.control
set num_threads=1
option noinit
save vdd vwind#branch xvco.d_p xvco.d_n b0 b1 b2 b3 xvco.xcore.x0_p xvco.xcore.x0_n xvco.xcore.x1_p xvco.xcore.x1_n xvco.xcore.x2_p xvco.xcore.x2_n xvco.xcore.x3_p xvco.xcore.x3_n

* ---------------------------------------------------------------- winding Q
ac lin 1 10G 10G
let wind_z = -1/i(vwind)
let winding_q = imag(wind_z)/real(wind_z)
echo "winding_q = $&winding_q"

* ---------------------------------------------------------------- sweep
op
let supply_now = v(vdd)
set supply = "$&supply_now"
shell rm -f tuning.txt
set gs_peak = -10
set gd_peak = -10
set failures = 0
foreach bit3 0 1
foreach bit2 0 1
foreach bit1 0 1
foreach bit0 0 1
  let level = $bit0*$supply
  set level0 = "$&level"
  let level = $bit1*$supply
  set level1 = "$&level"
  let level = $bit2*$supply
  set level2 = "$&level"
  let level = $bit3*$supply
  set level3 = "$&level"
  foreach control 0.3 0.6 0.9

    * reset first: a second tran in one session starts from the last state
    reset
    alter vband0 dc = $level0
    alter vband1 dc = $level1
    alter vband2 dc = $level2
    alter vband3 dc = $level3
    alter vctrl dc = $control
    tran 2p 3n 0 2p
    let code = 8*$bit3 + 4*$bit2 + 2*$bit1 + $bit0
    let tank = v(xvco.d_p) - v(xvco.d_n)
    let edge_a = -1
    let edge_b = -1
    meas tran edge_a when tank=0 rise=1 from=2n
    meas tran edge_b when tank=0 rise=7 from=2n
    if edge_b > edge_a and edge_a > 0
      let freq = 6/(edge_b - edge_a)
      echo "$&code $control $&freq" >> tuning.txt
    else
      let count = $failures + 1
      set failures = "$&count"
    end

    * open switches, both bank nodes
    foreach bit 0 1 2 3
      let weight = 2^$bit
      let closed = floor(code/weight) - 2*floor(code/(2*weight))
      if closed < 0.5
        let gate = v(b{$bit})
        let gs_p = gate - v(xvco.xcore.x{$bit}_p)
        let gs_n = gate - v(xvco.xcore.x{$bit}_n)
        let gd_p = v(xvco.xcore.x{$bit}_p) - gate
        let gd_n = v(xvco.xcore.x{$bit}_n) - gate
        let peak_gs_p = -10
        let peak_gs_n = -10
        let peak_gd_p = -10
        let peak_gd_n = -10
        meas tran peak_gs_p max gs_p from=2n
        meas tran peak_gs_n max gs_n from=2n
        meas tran peak_gd_p max gd_p from=2n
        meas tran peak_gd_n max gd_n from=2n
        if peak_gs_p > $gs_peak
          set gs_peak = "$&peak_gs_p"
        end
        if peak_gs_n > $gs_peak
          set gs_peak = "$&peak_gs_n"
        end
        if peak_gd_p > $gd_peak
          set gd_peak = "$&peak_gd_p"
        end
        if peak_gd_n > $gd_peak
          set gd_peak = "$&peak_gd_n"
        end
      end
    end
    destroy
  end
end
end
end
end

* ---------------------------------------------------------------- figures
if $failures = 0 and $gs_peak > -10 and $gd_peak > -10
  echo "open_switch_vgs_v = $gs_peak"
  echo "open_switch_vgd_v = $gd_peak"
end

* ---------------------------------------------------------------- tank noise
* Band 8 at the hold voltage. The operating point is the oscillator at rest,
* so the density sizes the seeded noise of the transient runs only.
reset
alter vband0 dc = 0
alter vband1 dc = 0
alter vband2 dc = 0
alter vband3 dc = $supply
alter vctrl dc = 0.6
op
noise v(xvco.d_p, xvco.d_n) itank lin 1 10G 10G
let tank_noise = 1e12*inoise_spectrum
if tank_noise > 0
  echo "tank_noise_pa_rthz = $&tank_noise"
end
.endc
.end
