lo10g power_top: whole macro with lo_cal at the band code nearest 10.4 GHz from below, Vctrl 0.3 V
* ------------------------------------------------------------------------------
* power_top.sp  Whole-macro power at the top of the band
* ------------------------------------------------------------------------------
.include spice/vco.spice
.include spice/cml_div2.spice
.include spice/div32.spice
.include spice/lo10g.spice

* ---------------------------------------------------------------- supplies
vdd  vdd     0 {vdd}
vvco vdd_vco 0 {vdd}

* ---------------------------------------------------------------- reference clock and enable
vref_src ref_src 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
ven_src  en_src  0 pulse(0 {vdd} 8.95n 100p 100p 1u 2u)
rref_src ref_src ref_in 50
ren_src  en_src  en_in  50
xref_buf ref_clk ref_in vdd 0 sg13g2_buf_1
xen_buf  en      en_in  vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------- band_manual from the host
* The search below sets these levels between stops. lo_cal passes band_manual
* straight to the band bank while cal_en is low.
vman0 man0 0 {vdd}
vman1 man1 0 {vdd}
vman2 man2 0 {vdd}
vman3 man3 0 0

* ---------------------------------------------------------------- tuning voltage and loads
vctrl_src vctrl_src 0 0.3
rctrl     vctrl_src vctrl 10k
cctrl     vctrl     0     20p
clo_p     lo_p      0     30f
clo_n     lo_n      0     30f
cdiv_out  div_out   0     20f
xclk_load clk_logic div_clk vdd 0 sg13g2_buf_2

* ---------------------------------------------------------------- macro
xlo vdd vdd_vco 0 en bypass_l hold_l band_l0 band_l1 band_l2 band_l3 vctrl lo_p lo_n div_clk div_out lo10g

* ---------------------------------------------------------------- lo_cal, co-simulated
* rst_n high, cal_en low
abridge_in [ref_clk div_clk vdd en 0 man3 man2 man1 man0] [d_ref d_div d_rst_n d_en d_cal_en d_band3 d_band2 d_band1 d_band0] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic [d_ref d_div d_rst_n d_en d_cal_en d_band3 d_band2 d_band1 d_band0]
+ [d_bypass d_hold d_b3 d_b2 d_b1 d_b0 d_done d_error] lo_cal
.model lo_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lo_cal"] delay=10p
abridge_out [d_bypass d_hold d_b0 d_b1 d_b2 d_b3] [bypass_l hold_l band_l0 band_l1 band_l2 band_l3] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* ---------------------------------------------------------------- tank start
* Seeded white current of the tank's own noise density, as in the chain bench.
itank xlo.xvco.d_p xlo.xvco.d_n dc 0 trrandom(2 10p 10n 1.86u 0)

* ---------------------------------------------------------------- analysis
.option reltol=1e-3
.save v(vdd) v(xlo.buf_p) v(xlo.buf_n) v(div_clk) i(vdd) i(vvco)

.control
set num_threads=1
set wr_singlescale

* ---------------------------------------------------------------- search of the top code
* The trapezoidal method adds no damping of its own, so neither the swing nor
* the supply currents read low. A code is read over 16 tank cycles in the last
* 2.2 ns before a stop, once the 2.2 ns before agree within 0.02%, and is taken
* back through the method's phase lag at the step it used. The search ends at
* the lowest code that runs at or below 10.4 GHz, the highest tuning point
* inside the range at Vctrl 0.3 V.
option method=trap
let top_hz = 10.4e9
let code_low = 0
let code_high = 15
let probe = 7
let waits = 0
let failed = 0
let searching = 1
let step_end = 60.005n
stop when time > 60.005n
tran 2p 400.005n 0 2p
let half = 0.5*mean(v(vdd))

while searching = 1
  let tank = v(xlo.buf_p) - v(xlo.buf_n)
  let window_a = step_end - 4.4n
  let window_b = step_end - 2.2n
  let edge_a = -1
  let edge_b = -1
  let edge_c = -1
  let edge_d = -1
  let swing = -1
  meas tran edge_a when tank=0 rise=1 from=window_a
  meas tran edge_b when tank=0 rise=17 from=window_a
  meas tran edge_c when tank=0 rise=1 from=window_b
  meas tran edge_d when tank=0 rise=17 from=window_b
  meas tran swing pp tank from=window_b to=step_end
  let read_ok = 0
  if edge_b > edge_a and edge_a > 0 and edge_d > edge_c and edge_c > 0 and swing > 0.1
    let early_hz = 16/(edge_b - edge_a)
    let late_hz = 16/(edge_d - edge_c)
    if abs(late_hz - early_hz) < 2e-4*late_hz
      let read_ok = 1
    end
  end
  if read_ok = 1
    let last = length(time) - 1
    let steps = time[1,last] - time[0,last-1]
    let inside = (time[0,last-1] ge edge_c) * (time[1,last] le edge_d)
    let step_eff = sqrt(mean(inside*steps^3)/mean(inside*steps))
    let probe_ghz = 1e-9*tan(pi*late_hz*step_eff)/(pi*step_eff)
    echo "code $&probe runs at $&probe_ghz GHz"
    if probe_ghz > 1e-9*top_hz
      let code_low = probe + 1
    else
      let code_high = probe
    end
    let waits = 0
    let step_end = step_end + 12n
    if code_low < code_high
      let probe = floor((code_low + code_high)/2)
    else
      let probe = code_low
      let searching = 0
      let step_end = step_end + 44n
    end
    let level = 2*half*(probe - 2*floor(probe/2))
    alter vman0 dc = $&level
    let level = 2*half*(floor(probe/2) - 2*floor(probe/4))
    alter vman1 dc = $&level
    let level = 2*half*(floor(probe/4) - 2*floor(probe/8))
    alter vman2 dc = $&level
    let level = 2*half*floor(probe/8)
    alter vman3 dc = $&level
  else
    if waits < 5
      let waits = waits + 1
      let step_end = step_end + 4n
    else
      let failed = 1
      let searching = 0
    end
  end
  if failed = 0
    delete all
    set stop_at = "$&step_end"
    stop when time > $stop_at
    resume
  end
end

* ---------------------------------------------------------------- settle and read
* The power is read over eight div_clk periods that end in the last 7 ns, once
* it is within 0.1% of the eight before them and the swing of the last 5 ns is
* within 1% of the 5 ns before it. The run stops every 10 ns and gives up after
* ten checks.
let checks = 0
let settled = 0
while failed = 0 and settled = 0
  let tank = v(xlo.buf_p) - v(xlo.buf_n)
  let window_c = step_end - 56n
  let rise_1 = -1
  let rise_9 = -1
  let rise_17 = -1
  let early = -1
  let late = -1
  meas tran rise_1 when v(div_clk)=half rise=1 from=window_c
  meas tran rise_9 when v(div_clk)=half rise=9 from=window_c
  meas tran rise_17 when v(div_clk)=half rise=17 from=window_c
  let window_d = step_end - 10n
  let window_e = step_end - 5n
  meas tran early pp tank from=window_d to=window_e
  meas tran late pp tank from=window_e to=step_end
  if rise_17 > rise_9 and rise_9 > rise_1 and rise_1 > 0 and late > 0.1
    meas tran supply_a avg i(vdd) from=rise_1 to=rise_9
    meas tran core_a avg i(vvco) from=rise_1 to=rise_9
    meas tran supply_b avg i(vdd) from=rise_9 to=rise_17
    meas tran core_b avg i(vvco) from=rise_9 to=rise_17
    let power_a = supply_a + core_a
    let power_b = supply_b + core_b
    if abs(power_b - power_a) < 1e-3*abs(power_b) and abs(late - early) < 0.01*late
      let settled = 1
    end
  end
  if settled = 0
    if checks < 10
      let checks = checks + 1
      let step_end = step_end + 10n
      delete all
      set stop_at = "$&step_end"
      stop when time > $stop_at
      resume
    else
      let failed = 1
    end
  end
end

* ---------------------------------------------------------------- figures
if failed = 0
  let window_b = step_end - 2.2n
  meas tran edge_c when tank=0 rise=1 from=window_b
  meas tran edge_d when tank=0 rise=17 from=window_b
  let late_hz = 16/(edge_d - edge_c)
  let last = length(time) - 1
  let steps = time[1,last] - time[0,last-1]
  let inside = (time[0,last-1] ge edge_c) * (time[1,last] le edge_d)
  let step_eff = sqrt(mean(inside*steps^3)/mean(inside*steps))
  let top_ghz = 1e-9*tan(pi*late_hz*step_eff)/(pi*step_eff)
  let power = -1000*power_b*2*half
  let core = -1000*core_b
  let read_ns = 1e9*(rise_9 - 8.95n)
  echo "power_top_mw = $&power"
  echo "power_top_code = $&probe"
  echo "power_top_ghz = $&top_ghz"
  echo "power_top_core_ma = $&core"
  echo "power_top_read_ns = $&read_ns"
  let swing_mv = 1000*late
  echo "power_top_swing_mv = $&swing_mv"
end
echo
shell sh $ROOT/tools/cpu_time.sh
.endc
.end
