lo10g divider: bias_ref, bias_filter, vctrl_hold, vco, cml_buffer and div32 at band 0 for the highest tank frequency; bias_ref, bias_filter, cml_buffer and div32 from a 100 ohm source at 13.4 GHz and at 1.15 times that frequency
* ------------------------------------------------------------------------------
* divider.sp  Buffer and divide-by-32 speed, margin and headroom testbench
* ------------------------------------------------------------------------------
.include spice/vco.spice
.include spice/cml_div2.spice
.include spice/div32.spice

.param fin=13.4g vin=0.4 vcm=0

* ---------------------------------------------------------------- supplies
Vdd      vdd      0  {vdd}

* ================================================================ oscillator at band 0
* The VCO on its own bias path, woken from en at band 0 and Vctrl 0.3 V, gives
* the corner's highest tank frequency. Its buffer and divide-by-32 load the
* tank and the reference outputs as in the macro.

* ---------------------------------------------------------------- oscillator logic inputs
* en rises at 5 ns and bypass and hold follow it for 20 ns, as lo_cal does in
* manual mode. Every edge sits off the 10 ps grid of the noise source, because
* a coincident breakpoint stops the run.
Vven_src  ven_src  0 pwl(0 0 5.005n 0 5.105n {vdd})
Vvbyp_src vbyp_src 0 pwl(0 0 5.005n 0 5.105n {vdd} 25.005n {vdd} 25.105n 0)
Rven      ven_src  ven_in  50
Rvbyp     vbyp_src vbyp_in 50
Xven_buf  ven      ven_in  vdd 0 sg13g2_buf_1
Xvbyp_buf vbypass  vbyp_in vdd 0 sg13g2_buf_1
Xvhld_buf vhold    vbyp_in vdd 0 sg13g2_buf_1

Vband     band     0 0
Rband     band     band_in 50
Xdrv0     b0       band_in vdd 0 sg13g2_buf_1
Xdrv1     b1       band_in vdd 0 sg13g2_buf_1
Xdrv2     b2       band_in vdd 0 sg13g2_buf_1
Xdrv3     b3       band_in vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------- oscillator bias path and tuning input
Xvref     vdd 0 ven vbypass vbias_vco vib_buf vib_div1 vib_div2 vib_conv vvp vvpf bias_ref
Xvfilter  vvp vvpf vbypass ven vdd 0 bias_filter
Xvhold    vdd 0 ven vhold vctrl vctrl_int vctrl_hold
Vctrl_src vctrl_src 0 0.3
Rctrl     vctrl_src vctrl 10k
Cctrl     vctrl     0     20p

* ---------------------------------------------------------------- oscillator
Vvco      vdd      vdd_vco 0
Xvco      vdd_vco 0 vbias_vco vctrl_int b0 b1 b2 b3 buf_p buf_n vco

* ---------------------------------------------------------------- tank noise
* Seeded white current across the tank in place of device noise, which is
* silent in transient, sized as in the swing bench (8.3 pA/rtHz from .noise).
* The gate keeps the random steps off the idle tank before en.
Vnoise    noise    0 dc 0 trrandom(2 10p 0 1.95 0)
Rnoise    noise    noise_rc 1k
Cnoise    noise_rc 0 5f
Bnoise    xvco.d_p xvco.d_n i = 1e-6*v(noise_rc)*(time > 6n ? 1 : 0)

* ---------------------------------------------------------------- oscillator loads
Xvbuf     buf_p buf_n vout_p vout_n vlo_p vlo_n vib_buf vdd 0 cml_buffer
Cvlo_p    vlo_p    0 30f
Cvlo_n    vlo_n    0 30f
Xvdiv     vout_p vout_n vdiv_clk vib_div1 vib_div2 vib_conv ven vdd 0 div32
Cvdiv_clk vdiv_clk 0 10f

* ================================================================ buffer and divide-by-32
* The chain is a circuit of its own, so the oscillator run and the chain runs
* each evaluate only their own devices. divider_chain.sh lifts this subcircuit
* to the top level of a copy of the running deck, which keeps its models,
* corner, seed, temperature and cells, and the control block loads the copy
* with source. The subcircuit is never instantiated here. ngspice reseeds on
* source, so in a mismatch sample the chain's devices take the first draws of
* the seed and not those after the oscillator's.
.subckt divider_chain

* ---------------------------------------------------------------- supplies
Vdd      vdd      0  {vdd}
Vbuffer  vdd      vdd_buffer  0
Vdivider vdd      vdd_divider 0

* ---------------------------------------------------------------- chain logic inputs
* en and bypass are held at their settled levels by the control block, except
* in the standby run. The edges sit off the 10 ps grid of the noise source.
Ven_src  en_src   0 pwl(0 0 0.505n 0 0.605n {vdd})
Vbyp_src byp_src  0 pwl(0 0 0.505n 0 0.605n {vdd} 20.505n {vdd} 20.605n 0)
Ren      en_src   en_in  50
Rbyp     byp_src  byp_in 50
Xen_buf  en       en_in  vdd 0 sg13g2_buf_1
Xbyp_buf bypass   byp_in vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------- bias path
Xref    vdd 0 en bypass vbias ibias_buf ibias_div1 ibias_div2 ibias_conv vp vpf bias_ref
Xfilter vp vpf bypass en vdd 0 bias_filter

* ---------------------------------------------------------------- tank signal
* 100 ohm differential source at the level of the T2 centre tap (vss)
Vin_p    src_p    0     sin({vcm} {vin/4} {fin})
Vin_n    src_n    0     sin({vcm} {-vin/4} {fin})
Rin_p    src_p    in_p  50
Rin_n    src_n    in_n  50

* ---------------------------------------------------------------- circuit
Xbuffer  in_p in_n out_p out_n lo_p lo_n ibias_buf vdd_buffer 0 cml_buffer
Clo_p    lo_p     0     30f
Clo_n    lo_n     0     30f
Xdiv     out_p out_n div_clk ibias_div1 ibias_div2 ibias_conv en vdd_divider 0 div32

* ---------------------------------------------------------------- latch noise
* Seeded white current across each CML stage's master outputs in place of
* device noise, which is silent in transient. Without it both latches of a
* stage start exactly balanced and stay so in a run without mismatch. Its
* density is an estimate of the stage's own noise: the two 680 ohm loads give
* 3.5 pA/rtHz across the pair and the data pair's channel noise about 9 pA/rtHz
* (gm near 5 mS), so 10 pA/rtHz, or 2.24 uA rms in 10 ps steps over 50 GHz.
* It runs in every chain run, with mismatch or without. The standby run holds
* it back.
Vlat1     lat1     0 dc 0 trrandom(2 10p 0.5n 2.24 0)
Vlat2     lat2     0 dc 0 trrandom(2 10p 0.5n 2.24 0)
Blat1     xdiv.xdiv1.m_p xdiv.xdiv1.m_n i = 1e-6*v(lat1)
Blat2     xdiv.xdiv2.m_p xdiv.xdiv2.m_n i = 1e-6*v(lat2)

* ---------------------------------------------------------------- logic loads
Xlogic   logic_clk div_clk vdd 0 sg13g2_buf_1
Xpin     pin_clk   div_clk vdd 0 sg13g2_buf_1
Cclk     div_clk   0     10f

* ---------------------------------------------------------------- measurement levels
Rlevel1  vdd      level90  100k
Rlevel2  level90  level50  400k
Rlevel3  level50  level10  400k
Rlevel4  level10  0        100k

.ends divider_chain

.control
set num_threads=1
option noinit
save buf_p buf_n

* ---------------------------------------------------------------- chain circuit
* source makes the chain the current circuit, and setcirc counts the newest
* circuit as 1, so the chain is 1 and the oscillator 2 from here on.
shell sh $ROOT/benches/divider_chain.sh
source divider_chain.sp
option noinit
save vdd div_clk in_p in_n level10 level50 level90 i(Vbuffer) i(Vdivider)

* ---------------------------------------------------------------- headroom
* Operating point with the chain's en held high and its bypass released
op
let supply_now = v(vdd)
set supply = "$&supply_now"
alter Ven_src pwl = [ 0 $supply 1 $supply ]
alter Vbyp_src pwl = [ 0 0 1 0 ]
* Without 1 Tohm shunts on every node the operating point with the chain's en
* high failed at ss_cold. The oscillator run goes without them, because its
* transient did not converge at ss_cold with them.
option rshunt=1e12
op

* The switches, inverters, enable pulls and start-up devices of bias_ref run in
* triode or off by design, so the rule covers its amplifying and mirror devices.
let running = @n.xref.xmn1.nsg13_lv_nmos[ids]
if running > 1u
  let least = 10
  foreach device xbuffer.xmd xbuffer.xm1 xbuffer.xm2 xbuffer.xm3 xbuffer.xm4
    let margin = abs(@n.{$device}.nsg13_lv_nmos[vds]) - abs(@n.{$device}.nsg13_lv_nmos[vdss])
    if margin < least
      let least = margin
    end
  end
  let headroom_buffer_mv = 1000*least
  echo "headroom_buffer_mv = $&headroom_buffer_mv"

  let least = 10
  foreach latch xdiv.xdiv1.xmaster xdiv.xdiv1.xslave xdiv.xdiv2.xmaster xdiv.xdiv2.xslave
    foreach device xmb xmc1 xmc2 xmd1 xmd2 xmh1 xmh2
      let margin = abs(@n.{$latch}.{$device}.nsg13_lv_nmos[vds]) - abs(@n.{$latch}.{$device}.nsg13_lv_nmos[vdss])
      if margin < least
        let least = margin
      end
    end
  end
  let headroom_latch_mv = 1000*least
  echo "headroom_latch_mv = $&headroom_latch_mv"

  let least = 10
  foreach device xmn1 xmn2 xmr2
    let margin = abs(@n.xref.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xref.{$device}.nsg13_lv_nmos[vdss])
    if margin < least
      let least = margin
    end
  end
  foreach device xmp1 xmp2 xmo1 xmo2 xmo3 xmo4 xmr1
    let margin = abs(@n.xref.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xref.{$device}.nsg13_lv_pmos[vdss])
    if margin < least
      let least = margin
    end
  end
  let headroom_ref_mv = 1000*least
  echo "headroom_ref_mv = $&headroom_ref_mv"
end

* ---------------------------------------------------------------- highest tank frequency
* Each 10 ns step from 40 ns ends the run once the swing of the last 5 ns is
* within 1% of the 5 ns before it, and the frequency is read over the last 5 ns.
* The step ends sit off the 10 ps grid of the noise source, because a stop on
* the grid ended the run at ss_cold with a time step too small.
setcirc 2
stop when time > 40.005n
tran 2p 200n 0 2p
let flat = 0
let step_end = 40.005n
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
    if step_end > 195n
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
let f_max = -1
if flat = 1
  let settled_from = step_end - 5n
  let edge_a = -1
  let edge_b = -1
  meas tran edge_a when tank=0 rise=1 from=settled_from
  meas tran edge_b when tank=0 rise=41 from=settled_from
  if edge_a > 0 and edge_b > edge_a
    let f_max = 40/(edge_b - edge_a)
    let f_max_ghz = f_max/1e9
    let tank_mv = 1000*late
    echo "f_max_ghz = $&f_max_ghz"
    echo "f_max_tank_mvpp = $&tank_mv"
    let settled_ns = 1e9*step_end
    echo "f_max_settled_ns = $&settled_ns"
  end
end
set f_max = "$&f_max"
destroy all

* ---------------------------------------------------------------- chain, 13.4 GHz
* The chain starts from its operating point with en high, because its buffer
* and latch bias nodes charge their coupling capacitors for about 50 ns after
* en.
setcirc 1
reset
option rshunt=1e12
alter Ven_src pwl = [ 0 $supply 1 $supply ]
alter Vbyp_src pwl = [ 0 0 1 0 ]
alter Vin_p sin = [ 0 0.1 13.4g ]
alter Vin_n sin = [ 0 -0.1 13.4g ]
tran 2p 18n 0 2p
let t_first = -1
let t_last = -1
let t_in_first = -1
let t_in_last = -1
let t_rise10 = -1
let t_rise90 = -1
meas tran t_first when v(div_clk)=v(level50) rise=1 td=5n
meas tran t_last when v(div_clk)=v(level50) rise=4 td=5n
if t_first > 0
  meas tran t_in_first when v(in_p)=v(in_n) rise=1 td=t_first
  meas tran t_in_last when v(in_p)=v(in_n) rise=97 td=t_first
  meas tran t_rise10 when v(div_clk)=v(level10) rise=2 td=5n
  meas tran t_rise90 when v(div_clk)=v(level90) rise=2 td=5n
end
if t_first > 0 and t_last > t_first and t_in_first > 0 and t_in_last > t_in_first
  let ratio = 96/(t_in_last - t_in_first)*(t_last - t_first)/3
  echo "divide_ratio = $&ratio"
  let mhz = 3/(t_last - t_first)/1e6
  echo "div_clk_mhz = $&mhz"
  meas tran i_buffer avg i(Vbuffer) from=t_first to=t_last
  meas tran i_divider avg i(Vdivider) from=t_first to=t_last
  let buffer_ma = i_buffer*1e3
  let divider_ma = i_divider*1e3
  echo "buffer_ma = $&buffer_ma"
  echo "divider_ma = $&divider_ma"
end
if t_rise10 > 0 and t_rise90 > t_rise10
  let rise_ps = (t_rise90 - t_rise10)*1e12
  echo "div_clk_rise_ps = $&rise_ps"
end
destroy all

* ---------------------------------------------------------------- chain, 1.15 times the highest tank frequency
* Each chain run starts from the circuit read afresh, which also restarts the
* latch noise from the seed.
if $f_max > 0
  let margin = 1.15*$f_max
  set margin_hz = "$&margin"
  reset
  option rshunt=1e12
  alter Ven_src pwl = [ 0 $supply 1 $supply ]
  alter Vbyp_src pwl = [ 0 0 1 0 ]
  alter Vin_p sin = [ 0 0.1 $margin_hz ]
  alter Vin_n sin = [ 0 -0.1 $margin_hz ]
  tran 2p 18n 0 2p
  let t_first = -1
  let t_last = -1
  let t_in_first = -1
  let t_in_last = -1
  meas tran t_first when v(div_clk)=v(level50) rise=1 td=5n
  meas tran t_last when v(div_clk)=v(level50) rise=4 td=5n
  if t_first > 0
    meas tran t_in_first when v(in_p)=v(in_n) rise=1 td=t_first
    meas tran t_in_last when v(in_p)=v(in_n) rise=97 td=t_first
  end
  let margin_ghz = margin/1e9
  echo "margin_ghz = $&margin_ghz"
  if t_first > 0 and t_last > t_first and t_in_first > 0 and t_in_last > t_in_first
    let ratio = 96/(t_in_last - t_in_first)*(t_last - t_first)/3
    echo "margin_ratio = $&ratio"
  end
  destroy all
end

* ---------------------------------------------------------------- standby
reset
option rshunt=1e12
alter Vlat1 trrandom = [ 2 10p 1 2.24 0 ]
alter Vlat2 trrandom = [ 2 10p 1 2.24 0 ]
alter Ven_src pwl = [ 0 0 1 0 ]
alter Vbyp_src pwl = [ 0 0 1 0 ]
alter Vin_p sin = [ 0 0 13.4g ]
alter Vin_n sin = [ 0 0 13.4g ]
tran 10p 3n
let i_standby = -1
let i_total = i(Vbuffer) + i(Vdivider)
meas tran i_standby avg i_total from=2n to=3n
if i_standby > -1
  let standby_ua = i_standby*1e6
  echo "standby_ua = $&standby_ua"
end

echo
shell sh $ROOT/tools/cpu_time.sh
.endc
.end
