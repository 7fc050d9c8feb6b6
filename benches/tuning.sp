lo10g tuning: bias_ref, bias_filter, vctrl_hold, vco and cml_buffer with cml_div2 load; codes 0 to 15 at Vctrl 0.3 V, hold and 0.9 V
* ------------------------------------------------------------------------------
* tuning.sp  Band and Vctrl sweep of the VCO on its own bias path
* ------------------------------------------------------------------------------
.include spice/vco.spice
.include spice/cml_div2.spice

* ---------------------------------------------------------------- oscillator on its bias path
.include benches/core_tank.cir

* ---------------------------------------------------------------- winding Q
* T1 drain winding alone, driven end to end with the gate winding open.
vwind wind_a 0 dc 0 ac 1
xwind wind_a 0 wind_ct wind_gp wind_gn 0 xfmr_t1

.control
set num_threads=1
option noinit
save vdd vbias @n.xref.xmr1.nsg13_lv_pmos[vdss] vwind#branch buf_p buf_n vctrl_int b0 b1 b2 b3 xvco.xcore.x0_p xvco.xcore.x0_n xvco.xcore.x1_p xvco.xcore.x1_n xvco.xcore.x2_p xvco.xcore.x2_n xvco.xcore.x3_p xvco.xcore.x3_n

* ---------------------------------------------------------------- winding Q
ac lin 1 10G 10G
let wind_z = -1/i(vwind)
let winding_q = imag(wind_z)/real(wind_z)
echo "winding_q = $&winding_q"

* ---------------------------------------------------------------- sweep
* Each row of tuning.txt: code, Vctrl (0.6 marks the hold point, where
* vctrl_hold drives vctrl_int), the frequency read over 11 cycles, the buffer
* input swing over the first and the last half nanosecond of the 3 to 4.5 ns
* read window, and the effective and limit time step over the 11 cycles.
* The kicked points run on the trapezoidal method, which adds no damping of its
* own, and the measurement takes the read frequency back through the method's
* phase lag at that step. A reset restores the deck's method, so each point
* sets it again.
set step_limit = 2e-12
op
let supply_now = v(vdd)
set supply = "$&supply_now"

* replica output device, Vds above Vdsat with the bias settled
let ref_margin = 1000*(v(vdd) - v(vbias) - @n.xref.xmr1.nsg13_lv_pmos[vdss])
echo "ref_vds_margin_mv = $&ref_margin"
shell rm -f tuning.txt
set gs_peak = -10
set gd_peak = -10
set hold_least = 10
set hold_most = -10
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
    if $control = 0.6
      alter vhld_src dc = $supply
    else
      alter vhld_src dc = 0
      alter vctrl dc = $control
    end
    option method=trap
    tran $step_limit 4.5n 0 $step_limit
    let code = 8*$bit3 + 4*$bit2 + 2*$bit1 + $bit0
    let tank = v(buf_p) - v(buf_n)
    let edge_a = -1
    let edge_b = -1
    let swing_start = -1
    let swing_end = -1
    meas tran edge_a when tank=0 rise=1 from=3n
    meas tran edge_b when tank=0 rise=12 from=3n
    meas tran swing_start pp tank from=3n to=3.5n
    meas tran swing_end pp tank from=4n to=4.5n
    if edge_b > edge_a and edge_a > 0 and swing_end > 0
      let freq = 11/(edge_b - edge_a)
      let last = length(time) - 1
      let steps = time[1,last] - time[0,last-1]
      let inside = (time[0,last-1] ge edge_a) * (time[1,last] le edge_b)
      let step_eff = sqrt(mean(inside*steps^3)/mean(inside*steps))
      echo "$&code $control $&freq $&swing_start $&swing_end $&step_eff $step_limit" >> tuning.txt
    else
      let count = $failures + 1
      set failures = "$&count"
    end
    if $control = 0.6
      let held = -1
      meas tran held avg v(vctrl_int) from=3n to=4.5n
      if held < $hold_least
        set hold_least = "$&held"
      end
      if held > $hold_most
        set hold_most = "$&held"
      end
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
        meas tran peak_gs_p max gs_p from=3n
        meas tran peak_gs_n max gs_n from=3n
        meas tran peak_gd_p max gd_p from=3n
        meas tran peak_gd_n max gd_n from=3n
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

* ---------------------------------------------------------------- band ends at half the step
* Code 0 at Vctrl 0.3 V and code 15 at 0.9 V again at 1 ps, so the run shows
* how far the band ends still move with the step.
shell rm -f tuning_fine.txt
set step_limit = 1e-12
foreach end 0 1
  let level = $end*$supply
  set level_end = "$&level"
  reset
  alter vband0 dc = $level_end
  alter vband1 dc = $level_end
  alter vband2 dc = $level_end
  alter vband3 dc = $level_end
  alter vhld_src dc = 0
  let end_control = 0.3 + 0.6*$end
  set control_end = "$&end_control"
  alter vctrl dc = $control_end
  option method=trap
  tran $step_limit 4.5n 0 $step_limit
  let code = 15*$end
  let tank = v(buf_p) - v(buf_n)
  let edge_a = -1
  let edge_b = -1
  let swing_start = -1
  let swing_end = -1
  meas tran edge_a when tank=0 rise=1 from=3n
  meas tran edge_b when tank=0 rise=12 from=3n
  meas tran swing_start pp tank from=3n to=3.5n
  meas tran swing_end pp tank from=4n to=4.5n
  if edge_b > edge_a and edge_a > 0 and swing_end > 0
    let freq = 11/(edge_b - edge_a)
    let last = length(time) - 1
    let steps = time[1,last] - time[0,last-1]
    let inside = (time[0,last-1] ge edge_a) * (time[1,last] le edge_b)
    let step_eff = sqrt(mean(inside*steps^3)/mean(inside*steps))
    echo "$&code $control_end $&freq $&swing_start $&swing_end $&step_eff $step_limit" >> tuning_fine.txt
  else
    let count = $failures + 1
    set failures = "$&count"
  end
  destroy
end

* ---------------------------------------------------------------- figures
if $failures = 0 and $gs_peak > -10 and $gd_peak > -10
  echo "open_switch_vgs_v = $gs_peak"
  echo "open_switch_vgd_v = $gd_peak"
end
if $failures = 0 and $hold_least > 0.1
  echo "tuning_hold_low_v = $hold_least"
  echo "tuning_hold_high_v = $hold_most"
end

* ---------------------------------------------------------------- tank noise
* Band 8 at the hold voltage. The operating point is the oscillator at rest,
* so the density sizes the seeded noise of the transient runs only.
reset
alter vband0 dc = 0
alter vband1 dc = 0
alter vband2 dc = 0
alter vband3 dc = $supply
alter vhld_src dc = $supply
op
noise v(xvco.d_p, xvco.d_n) itank lin 1 10G 10G
let tank_noise = 1e12*inoise_spectrum
if tank_noise > 0
  echo "tank_noise_pa_rthz = $&tank_noise"
end
echo
shell sh $ROOT/tools/cpu_time.sh
.endc
.end
