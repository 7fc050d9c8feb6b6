* ------------------------------------------------------------------------------
* chain.sp  Whole-circuit wake and divide-by-32 run with lo_cal
* ------------------------------------------------------------------------------
.include spice/vco.spice
.include spice/cml_div2.spice
.include spice/div32.spice
.include spice/lo10g.spice

* ---------------------------------------------------------------- supplies
vdd  vdd     0 {vdd}
vvco vdd_vco 0 {vdd}

* ---------------------------------------------------------------- reference clock and enable
* en rises 1 ns before a ref_clk rising edge, which gives the shortest bypass.
vref_src ref_src 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
ven_src  en_src  0 pulse(0 {vdd} 28.95n 100p 100p 1u 2u)
rref_src ref_src ref_in 50
ren_src  en_src  en_in  50
xref_buf ref_clk ref_in vdd 0 sg13g2_buf_1
xen_buf  en      en_in  vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------- tuning voltage and loads
vctrl_src vctrl_src 0 0.6
rctrl     vctrl_src vctrl 10k
cctrl     vctrl     0     20p
clo_p     lo_p      0     30f
clo_n     lo_n      0     30f

* ---------------------------------------------------------------- macro
xlo vdd vdd_vco 0 en bypass_l hold_l band_l0 band_l1 band_l2 band_l3 vctrl lo_p lo_n div_clk div_out lo10g

* ---------------------------------------------------------------- lo_cal, co-simulated
* rst_n high, cal_en low, band_manual = 8
abridge_in [ref_clk div_clk vdd en 0 vdd 0 0 0] [d_ref d_div d_rst_n d_en d_cal_en d_band3 d_band2 d_band1 d_band0] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic [d_ref d_div d_rst_n d_en d_cal_en d_band3 d_band2 d_band1 d_band0]
+ [d_bypass d_hold d_b3 d_b2 d_b1 d_b0 d_done d_error] lo_cal
.model lo_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lo_cal"] delay=10p
abridge_out [d_bypass d_hold d_b0 d_b1 d_b2 d_b3] [bypass_l hold_l band_l0 band_l1 band_l2 band_l3] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* ---------------------------------------------------------------- tank start
* Seeded white current across the tank in place of device noise, which is
* silent in transient. Its density is the tank's 8.3 pA/rtHz, which the tuning
* bench prints from .noise at tt: 1.86 uA rms in 10 ps steps covers 50 GHz.
* It starts 1 ns after en because a random source on the idle, unbiased tank
* stopped the run with a too-small time step.
itank xlo.xvco.d_p xlo.xvco.d_n dc 0 trrandom(2 10p 30n 1.86u 0)

* ---------------------------------------------------------------- analysis
* The run loosens reltol to ngspice's default of 1e-3, which took its CPU time at
* tt from 24 to 14 minutes. Both frequencies of the divide ratio come from this
* one run; two earlier netlists gave 32.0001 at 1e-4 and 32.0002 at 1e-3.
.option reltol=1e-3
.save v(vdd) v(xlo.buf_p) v(xlo.buf_n) v(div_clk) v(en) v(xlo.vbias) v(xlo.vp) v(xlo.vpf) v(xlo.b3) i(vdd) i(vvco)

.control
set num_threads=1
set wr_singlescale

* ---------------------------------------------------------------- run until read
* The run stops every 10 ns from 80 ns. Once the swing of the last 5 ns is
* within 1% of the 5 ns before it and the last two blocks of four div_clk
* periods in the last 35 ns agree within 0.1%, it runs 35 ns more without a
* stop and ends, and the ratio and currents are read over those 35 ns. A stop
* shifts the next divided edge by about a picosecond, which is 3e-4 of the
* ratio over eight periods. The run also ends once the tank has stayed flat for
* 40 ns without a steady divided clock, or at 300 ns. The stops sit off the
* 10 ps grid of the noise source.
stop when time > 80.005n
tran 2p 300.005n 0 2p
let half = 0.5*mean(v(vdd))
let flat_since = -1
let step_end = 80.005n
let done = 0
while done = 0
  let tank = v(xlo.buf_p) - v(xlo.buf_n)
  let late = -1
  let early = -1
  let div_1 = -1
  let div_5 = -1
  let div_9 = -1
  let window_a = step_end - 10n
  let window_b = step_end - 5n
  let window_c = step_end - 35n
  meas tran early pp tank from=window_a to=window_b
  meas tran late pp tank from=window_b to=step_end
  meas tran div_1 when v(div_clk)=half rise=1 from=window_c
  meas tran div_5 when v(div_clk)=half rise=5 from=window_c
  meas tran div_9 when v(div_clk)=half rise=9 from=window_c
  if late > 0.05 and abs(late - early) < 0.01*late
    if flat_since < 0
      let flat_since = step_end
    end
  else
    let flat_since = -1
  end
  let steady = 0
  if div_9 > div_5 and div_5 > div_1 and div_1 > 0
    if abs((div_9 - div_5) - (div_5 - div_1)) < 1e-3*(div_9 - div_5)
      let steady = 1
    end
  end
  if flat_since > 0 and steady = 1 and step_end < 265n
    let done = 1
  else
    if flat_since > 0 and step_end - flat_since > 39n
      let done = 2
    else
      if step_end > 299n
        let done = 3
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

* clean read window
if done = 1
  delete all
  let step_end = step_end + 35n
  set stop_at = "$&step_end"
  stop when time > $stop_at
  resume
end
let end_ns = 1e9*step_end
echo "end_ns = $&end_ns"

* ---------------------------------------------------------------- supply figures
* Currents over eight whole div_clk periods of the read window, or over the
* last 20 ns where the divided clock did not settle.
let from_t = step_end - 20n
let to_t = step_end
if done = 1
  let window_c = step_end - 33n
  meas tran div_1 when v(div_clk)=half rise=1 from=window_c
  meas tran div_9 when v(div_clk)=half rise=9 from=window_c
  if div_9 > div_1 and div_1 > 0
    let from_t = div_1
    let to_t = div_9
  end
end
let read_t = step_end - 1n
meas tran supply_ma   avg  i(vdd)             from=from_t to=to_t
meas tran core_ma     avg  i(vvco)            from=from_t to=to_t
meas tran supply_v    find v(vdd)             at=read_t
meas tran vbias_end   find v(xlo.vbias)       at=read_t
meas tran gate_free   find v(xlo.vp)          at=read_t
meas tran gate_held   find v(xlo.vpf)         at=read_t
meas tran band3_level find v(xlo.b3)          at=read_t
if ( supply_ma < 0 & core_ma < 0 & vbias_end > 0.1 )
  let power = -1000 * (supply_ma + core_ma) * supply_v
  let core = -1000 * core_ma
  let held_error = 1000 * (gate_held - gate_free)
  let band3_share = band3_level / supply_v
  echo "power_mw = $&power"
  echo "core_current_ma = $&core"
  echo "replica_gate_error_mv = $&held_error"
  echo "band3_share = $&band3_share"
end

* ---------------------------------------------------------------- waveforms for the post script
let tank = v(xlo.buf_p) - v(xlo.buf_n)
wrdata chain.txt tank v(div_clk) v(en)
echo
shell sh $ROOT/tools/cpu_time.sh
.endc
.end
