lo10g swing: buffer input swing and core device peaks at the band and Vctrl ends
* ------------------------------------------------------------------------------
* swing.sp  Swing and stress of the VCO with buffer and divider
* ------------------------------------------------------------------------------
.include spice/vco.spice
.include spice/cml_div2.spice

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
vctrl  vctrl 0 0.3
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

* Tank noise: 8.3 pA/rtHz at 10 GHz from .noise of the tank at band 8,
* 0.6 V, tt, drawn every 5 ps (sigma = density / sqrt(2 * 5 ps)).
inoise xvco.d_p xvco.d_n dc 0 trrandom(2 5p 0 2.62u 0)

* A 30 ps kick across the tank shortens the growth from noise, so the weakest
* case settles well before the 12 ns window opens.
ikick  xvco.d_p xvco.d_n dc 0 pulse(0 4m 10p 10p 10p 30p 1)

* ---------------------------------------------------------------- buffer and divider
* The buffer and divider references take 20 uA each from sources through 100 kohm.
vibuf  ibuf_src 0 2.45
ribuf  ibuf_src ibuf 100k
vidiv  idiv_src 0 2.45
ridiv  idiv_src idiv 100k
xbuf   buf_p buf_n out_p out_n lo_p lo_n ibuf vdd 0 cml_buffer
clo_p  lo_p 0 30f
clo_n  lo_n 0 30f
xdiv   out_p out_n div_p div_n idiv vdd 0 cml_div2

.control
set num_threads=1
option noinit
save vdd buf_p buf_n vctrl_int b0 b1 b2 b3 xvco.d_p xvco.d_n xvco.g_p xvco.g_n xvco.s_p xvco.s_n xvco.xcore.x0_p xvco.xcore.x0_n xvco.xcore.x1_p xvco.xcore.x1_n xvco.xcore.x2_p xvco.xcore.x2_n xvco.xcore.x3_p xvco.xcore.x3_n

op
let supply_now = v(vdd)
set supply = "$&supply_now"
set swing_least = 1e9
set vgs_peak = -10
set vgd_peak = -10
set vds_peak = -10
set failures = 0

* ---------------------------------------------------------------- cases
foreach code 0 15
  foreach control 0.3 0.9

    * reset first: a second tran in one session starts from the last state
    reset
    let level = $supply*floor($code/15)
    alter vband0 dc = $&level
    alter vband1 dc = $&level
    alter vband2 dc = $&level
    alter vband3 dc = $&level
    alter vctrl dc = $control
    tran 2p 15n 0 2p

    * buffer input swing, last 3 ns
    let buffer = v(buf_p) - v(buf_n)
    let high = -10
    let low = 10
    meas tran high max buffer from=12n to=15n
    meas tran low min buffer from=12n to=15n
    if high > low
      let swing = 1000*(high - low)
      echo "case code $code vctrl $control: $&swing mVpp"
      if swing < $swing_least
        set swing_least = "$&swing"
      end
    else
      let count = $failures + 1
      set failures = "$&count"
    end

    * core pair, varactors and band switches, last 5 ns
    foreach side p n
      let vgs = abs(v(xvco.g_{$side}) - v(xvco.s_{$side}))
      let vgd = abs(v(xvco.g_{$side}) - v(xvco.d_{$side}))
      let vds = abs(v(xvco.d_{$side}) - v(xvco.s_{$side}))
      let vgs_var = abs(v(vctrl_int) - v(xvco.s_{$side}))
      let peak = -10
      meas tran peak max vgs from=10n to=15n
      if peak > $vgs_peak
        set vgs_peak = "$&peak"
      end
      let peak = -10
      meas tran peak max vgs_var from=10n to=15n
      if peak > $vgs_peak
        set vgs_peak = "$&peak"
      end
      let peak = -10
      meas tran peak max vgd from=10n to=15n
      if peak > $vgd_peak
        set vgd_peak = "$&peak"
      end
      let peak = -10
      meas tran peak max vds from=10n to=15n
      if peak > $vds_peak
        set vds_peak = "$&peak"
      end
      foreach bit 0 1 2 3
        let gate = v(b{$bit})
        let node = v(xvco.xcore.x{$bit}_{$side})
        let switch_gs = abs(gate - node)
        let switch_ds = abs(v(xvco.xcore.x{$bit}_p) - v(xvco.xcore.x{$bit}_n))
        let peak = -10
        meas tran peak max switch_gs from=10n to=15n
        if peak > $vgs_peak
          set vgs_peak = "$&peak"
        end
        if peak > $vgd_peak
          set vgd_peak = "$&peak"
        end
        let peak = -10
        meas tran peak max switch_ds from=10n to=15n
        if peak > $vds_peak
          set vds_peak = "$&peak"
        end
      end
    end
    destroy
  end
end

* ---------------------------------------------------------------- figures
if $failures = 0
  echo "vpp_diff_mv = $swing_least"
end
if $vgs_peak > -10 and $vgd_peak > -10 and $vds_peak > -10
  echo "core_vgs_peak_v = $vgs_peak"
  echo "core_vgd_peak_v = $vgd_peak"
  echo "core_vds_peak_v = $vds_peak"
end
.endc
.end
