lo10g swing: bias_ref, bias_filter, vctrl_hold, vco, cml_buffer and cml_div2 woken from en at codes 0 and 15, Vctrl 0.3 and 0.9 V
* ------------------------------------------------------------------------------
* swing.sp  Wake, swing and stress of the VCO from en
* ------------------------------------------------------------------------------
.include spice/vco.spice
.include spice/cml_div2.spice

* ---------------------------------------------------------------- supplies
vdd vdd 0 {vdd}

* ---------------------------------------------------------------- logic inputs
* en rises at 5 ns; bypass and hold follow it for 20 ns, the shortest bypass
* that lo_cal gives in manual mode. Every edge sits off the 10 ps grid of the
* noise source, because a coincident breakpoint stopped the run.
ven_src  en_src   0 pwl(0 0 5.005n 0 5.105n {vdd})
vbyp_src byp_src  0 pwl(0 0 5.005n 0 5.105n {vdd} 25.005n {vdd} 25.105n 0)
ren      en_src   en_in   50
rbyp     byp_src  byp_in  50
xen_buf  en       en_in   vdd 0 sg13g2_buf_1
xbyp_buf bypass   byp_in  vdd 0 sg13g2_buf_1
xhld_buf hold     byp_in  vdd 0 sg13g2_buf_1

vband  band 0 0
rband  band band_in 50
xdrv0  b0 band_in vdd 0 sg13g2_buf_1
xdrv1  b1 band_in vdd 0 sg13g2_buf_1
xdrv2  b2 band_in vdd 0 sg13g2_buf_1
xdrv3  b3 band_in vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------- bias path and tuning input
xref    vdd 0 en bypass vbias_out ibias_buf ibias_div1 ibias_div2 ibias_conv vp vpf bias_ref
xfilter vp vpf bypass en vdd 0 bias_filter
* probe of the DC current that the core draws from the gate bias
vleak   vbias_out vbias 0
* test current for the output resistance of the gate bias, zero in the runs
itest   vbias_out 0 dc 0
xhold   vdd 0 en hold vctrl vctrl_int vctrl_hold
vctrl   vctrl_src 0 0.3
rctrl   vctrl_src vctrl 10k
cctrl   vctrl 0 20p
xload2  ibias_div2 ibias_div2 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xload3  ibias_conv ibias_conv 0 0 sg13_lv_nmos w=1u l=0.5u ng=1

* ---------------------------------------------------------------- oscillator
vvco vdd vdd_vco 0
xvco vdd_vco 0 vbias vctrl_int b0 b1 b2 b3 buf_p buf_n vco

* ---------------------------------------------------------------- tank noise
* Seeded white current across the tank in place of device noise, which is
* silent in transient: 8.3 pA/rtHz, the tank's .noise at band 8 and tt that
* the tuning bench prints. A 10 ps step needs 1.86 uA rms; the 5 ps RC takes
* 5% off at 10 GHz, so 1.95 uA is drawn. The RC and the gate keep the random
* steps off the tank before en, where they stopped the run at the en edge.
vnoise noise 0 dc 0 trrandom(2 10p 0 1.95 0)
rnoise noise noise_rc 1k
cnoise noise_rc 0 5f
bnoise xvco.d_p xvco.d_n i = 1e-6*v(noise_rc)*(time > 6n ? 1 : 0)

* ---------------------------------------------------------------- buffer and first divider
xbuf  buf_p buf_n out_p out_n lo_p lo_n ibias_buf vdd 0 cml_buffer
clo_p lo_p 0 30f
clo_n lo_n 0 30f
xdiv  out_p out_n div_p div_n ibias_div1 vdd 0 cml_div2

.control
set num_threads=1
set wr_singlescale
option noinit
save vdd en vbias_out vleak#branch buf_p buf_n vctrl_int b0 b1 b2 b3 vvco#branch xvco.d_p xvco.d_n xvco.g_p xvco.g_n xvco.s_p xvco.s_n xvco.xcore.x0_p xvco.xcore.x0_n xvco.xcore.x1_p xvco.xcore.x1_n xvco.xcore.x2_p xvco.xcore.x2_n xvco.xcore.x3_p xvco.xcore.x3_n

op
let supply_now = v(vdd)
set supply = "$&supply_now"

* The gate current of the oscillating core flows into the replica diode. Its
* output resistance comes from two operating points with en held high, and
* an output below 0.3 V means the reference found its zero-current state.
alter @ven_src[pwl] = [ 0 $supply 1 $supply ]
op
let bias_now = v(vbias_out)
set bias_free = "$&bias_now"
alter itest dc = 1e-6
op
let bias_ohm = ($bias_free - v(vbias_out))/1e-6
set bias_ohm = "$&bias_ohm"
alter itest dc = 0
alter @ven_src[pwl] = [ 0 0 5.005e-9 0 5.105e-9 $supply ]
echo "gate bias output resistance $bias_ohm ohm at $bias_free V"
set vgs_peak = -10
set vgd_peak = -10
set vds_peak = -10
set failures = 0
set offset_worst = 0
shell rm -f swing_*.txt

* ---------------------------------------------------------------- cases
* Each case runs in 10 ns steps from 40 ns and ends once the swing of the last
* 5 ns is within 1% of the 5 ns before it, once it is dead, or at 160 ns, past
* the 150 ns wake limit.
foreach code 0 15
  foreach control 0.3 0.9

    reset
    delete all
    let level = $supply*floor($code/15)
    alter vband dc = $&level
    alter vctrl dc = $control
    stop when time > 40n
    tran 2p 160n 0 2p
    let flat = 0
    let step_end = 40n
    while flat = 0
      let tank = v(buf_p) - v(buf_n)
      let late = -1
      let early = -1
      let window_a = step_end - 10n
      let window_b = step_end - 5n
      meas tran early pp tank from=window_a to=window_b
      meas tran late pp tank from=window_b to=step_end
      if late > 0.05 and abs(late - early) < 0.01*late
        let flat = 1
      else
        * A tank still below 10 mVpp and growing by less than 1% a nanosecond
        * 45 ns after en cannot reach the swing within the 150 ns wake limit.
        if step_end > 45n and late < 0.01 and late < 1.05*early
          let flat = 3
        else
          if step_end > 155n
            let flat = 2
          else
            delete all
            let step_end = step_end + 10n
            set stop_at = "$&step_end"
            stop when time > $stop_at
            resume
          end
        end
      end
    end

    * settled window: the last 5 ns
    let settled_from = step_end - 5n
    let settled_to = step_end
    let current = -1
    meas tran current avg vvco#branch from=settled_from to=settled_to
    let core_ma = 1000*current
    echo "case code $code vctrl $control: settled $&flat at $&step_end s, $&late V, core $&core_ma mA"
    if $control = 0.3
      echo "core_ma_{$code}_low = $&core_ma"
    else
      echo "core_ma_{$code}_high = $&core_ma"
    end
    wrdata swing_{$code}_{$control}.txt tank v(en)

    * The core's DC gate current times the output resistance of the gate bias
    * is the offset that vbias settles to. The probe also carries milliamps of
    * carrier current, so the average is taken over exactly 30 tank periods.
    let leak = 1e3
    let reference = -1
    let period_a = -1
    let period_b = -1
    meas tran period_a when tank=0 rise=1 from=settled_from
    meas tran period_b when tank=0 rise=31 from=settled_from
    if period_b > period_a and period_a > 0
      meas tran leak avg vleak#branch from=period_a to=period_b
    end
    meas tran reference avg v(vbias_out) from=settled_from to=settled_to
    if abs(leak) < 1 and reference > 0.3 and $bias_free > 0.3 and $bias_ohm > 0
      let leak_na = 1e9*leak
      let offset = -100*leak*$bias_ohm/reference
      echo "case code $code vctrl $control: gate current $&leak_na nA, settled vbias offset $&offset %"
      if abs(offset) > abs($offset_worst)
        set offset_worst = "$&offset"
      end
    else
      let count = $failures + 1
      set failures = "$&count"
    end

    * core pair, varactors and band switches, settled window
    foreach side p n
      let vgs = abs(v(xvco.g_{$side}) - v(xvco.s_{$side}))
      let vgd = abs(v(xvco.g_{$side}) - v(xvco.d_{$side}))
      let vds = abs(v(xvco.d_{$side}) - v(xvco.s_{$side}))
      let vgs_var = abs(v(vctrl_int) - v(xvco.s_{$side}))
      let peak = -10
      meas tran peak max vgs from=settled_from to=settled_to
      if peak > $vgs_peak
        set vgs_peak = "$&peak"
      end
      let peak = -10
      meas tran peak max vgs_var from=settled_from to=settled_to
      if peak > $vgs_peak
        set vgs_peak = "$&peak"
      end
      let peak = -10
      meas tran peak max vgd from=settled_from to=settled_to
      if peak > $vgd_peak
        set vgd_peak = "$&peak"
      end
      let peak = -10
      meas tran peak max vds from=settled_from to=settled_to
      if peak > $vds_peak
        set vds_peak = "$&peak"
      end
      foreach bit 0 1 2 3
        let gate = v(b{$bit})
        let node = v(xvco.xcore.x{$bit}_{$side})
        let switch_gs = abs(gate - node)
        let switch_ds = abs(v(xvco.xcore.x{$bit}_p) - v(xvco.xcore.x{$bit}_n))
        let peak = -10
        meas tran peak max switch_gs from=settled_from to=settled_to
        if peak > $vgs_peak
          set vgs_peak = "$&peak"
        end
        if peak > $vgd_peak
          set vgd_peak = "$&peak"
        end
        let peak = -10
        meas tran peak max switch_ds from=settled_from to=settled_to
        if peak > $vds_peak
          set vds_peak = "$&peak"
        end
      end
    end
    destroy
  end
end

* ---------------------------------------------------------------- figures
if $vgs_peak > -10 and $vgd_peak > -10 and $vds_peak > -10
  echo "core_vgs_peak_v = $vgs_peak"
  echo "core_vgd_peak_v = $vgd_peak"
  echo "core_vds_peak_v = $vds_peak"
end
if $failures = 0
  echo "vbias_settled_offset_pct = $offset_worst"
end
echo
shell sh $ROOT/tools/cpu_time.sh
.endc
.end
