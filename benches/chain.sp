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
.tran 2p 300n 0 2p
.save v(vdd) v(xlo.buf_p) v(xlo.buf_n) v(div_clk) v(en) v(xlo.vbias) v(xlo.vp) v(xlo.vpf) v(xlo.b3) i(vdd) i(vvco)

.control
set num_threads=1
set wr_singlescale
run

* ---------------------------------------------------------------- supply figures
meas tran supply_ma   avg  i(vdd)             from=250n to=300n
meas tran core_ma     avg  i(vvco)            from=250n to=300n
meas tran supply_v    find v(vdd)             at=299n
meas tran vbias_end   find v(xlo.vbias)       at=299n
meas tran gate_free   find v(xlo.vp)          at=299n
meas tran gate_held   find v(xlo.vpf)         at=299n
meas tran band3_level find v(xlo.b3)          at=299n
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
