divider: tank buffer and divide-by-32 at 8.5 to 13.4 GHz, 400 and 600 mVpp differential
* ------------------------------------------------------------------------------
* divider.sp  Buffer and divide-by-32 speed and standby testbench
* ------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/cml_div2.spice
.include spice/div32.spice

.param fin=13.4g vin=0.4 vcm=0.75

* ---------------------------------------------------------------- supplies
Vdd      vdd      0  {vdd}
Vbuffer  vdd      vdd_buffer  0
Vdivider vdd      vdd_divider 0

* ---------------------------------------------------------------- bias references
* Each ibias pin is fed from vdd by a PMOS mirror, as the bias reference will feed it.
Iref     pref     0     80u
XMPR     pref     pref  vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=0.96p ad=0.76p ps=6.08u pd=4.76u m=1
XMP1     ib_buf   pref  vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
XMP2     ib_div1  pref  vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
XMP3     ib_div2  pref  vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1
XMP4     ib_conv  pref  vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1

* ---------------------------------------------------------------- enable
Ven      en_src   0     {vdd}
Ren      en_src   en_in 50
Xen      en  en_in vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------- tank signal
* 100 ohm differential source at the common mode of the transformer centre tap
Vin_p    src_p    0     sin({vcm} {vin/4} {fin})
Vin_n    src_n    0     sin({vcm} {-vin/4} {fin})
Rin_p    src_p    in_p  50
Rin_n    src_n    in_n  50

* ---------------------------------------------------------------- circuit
Xbuffer  in_p in_n out_p out_n lo_p lo_n ib_buf vdd_buffer 0 cml_buffer
Clo_p    lo_p     0     30f
Clo_n    lo_n     0     30f
Xdiv     out_p out_n div_clk ib_div1 ib_div2 ib_conv en vdd_divider 0 div32

* ---------------------------------------------------------------- logic loads
Xlogic   logic_clk div_clk vdd 0 sg13g2_buf_1
Xpin     pin_clk   div_clk vdd 0 sg13g2_buf_1
Cclk     div_clk   0     10f

* ---------------------------------------------------------------- measurement levels
Rlevel1  vdd      level90  100k
Rlevel2  level90  level50  400k
Rlevel3  level50  level10  400k
Rlevel4  level10  0        100k

* Mismatch-free runs start every latch pair balanced, so one master is tipped.
.ic v(xdiv.xdiv1.m_p)=1.0 v(xdiv.xdiv1.m_n)=0.8 v(xdiv.xdiv2.m_p)=1.0 v(xdiv.xdiv2.m_n)=0.8

.control
set num_threads=1
save div_clk in_p in_n lo_p lo_n level10 level50 level90 i(Vbuffer) i(Vdivider)

* ---------------------------------------------------------------- 13.4 GHz
tran 2p 30n 0 2p
let t_first = -1
let t_last = -1
let t_in_first = -1
let t_in_last = -1
let t_rise10 = -1
let t_rise90 = -1
meas tran t_first when v(div_clk)=v(level50) rise=2
meas tran t_last when v(div_clk)=v(level50) rise=5
if t_first > 0
  meas tran t_in_first when v(in_p)=v(in_n) rise=1 td=t_first
  meas tran t_in_last when v(in_p)=v(in_n) rise=97 td=t_first
  meas tran t_rise10 when v(div_clk)=v(level10) rise=3
  meas tran t_rise90 when v(div_clk)=v(level90) rise=3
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

* ---------------------------------------------------------------- 11.5 GHz
alter Vin_p sin=[ 0.75 0.1 11.5g ]
alter Vin_n sin=[ 0.75 -0.1 11.5g ]
tran 2p 30n 0 2p
let t_first = -1
let t_last = -1
let t_in_first = -1
let t_in_last = -1
meas tran t_first when v(div_clk)=v(level50) rise=2
meas tran t_last when v(div_clk)=v(level50) rise=5
if t_first > 0
  meas tran t_in_first when v(in_p)=v(in_n) rise=1 td=t_first
  meas tran t_in_last when v(in_p)=v(in_n) rise=97 td=t_first
end
if t_first > 0 and t_last > t_first and t_in_first > 0 and t_in_last > t_in_first
  let ratio = 96/(t_in_last - t_in_first)*(t_last - t_first)/3
  echo "divide_ratio_11g5 = $&ratio"
end
destroy all

* ---------------------------------------------------------------- 8.5 GHz
alter Vin_p sin=[ 0.75 0.1 8.5g ]
alter Vin_n sin=[ 0.75 -0.1 8.5g ]
tran 2p 30n 0 2p
let t_first = -1
let t_last = -1
let t_in_first = -1
let t_in_last = -1
meas tran t_first when v(div_clk)=v(level50) rise=2
meas tran t_last when v(div_clk)=v(level50) rise=5
if t_first > 0
  meas tran t_in_first when v(in_p)=v(in_n) rise=1 td=t_first
  meas tran t_in_last when v(in_p)=v(in_n) rise=97 td=t_first
end
if t_first > 0 and t_last > t_first and t_in_first > 0 and t_in_last > t_in_first
  let ratio = 96/(t_in_last - t_in_first)*(t_last - t_first)/3
  echo "divide_ratio_8g5 = $&ratio"
end
destroy all

* ---------------------------------------------------------------- 11.5 GHz at 600 mVpp
alter Vin_p sin=[ 0.75 0.15 11.5g ]
alter Vin_n sin=[ 0.75 -0.15 11.5g ]
tran 2p 30n 0 2p
let t_first = -1
let t_last = -1
let t_in_first = -1
let t_in_last = -1
meas tran t_first when v(div_clk)=v(level50) rise=2
meas tran t_last when v(div_clk)=v(level50) rise=5
if t_first > 0
  meas tran t_in_first when v(in_p)=v(in_n) rise=1 td=t_first
  meas tran t_in_last when v(in_p)=v(in_n) rise=97 td=t_first
end
if t_first > 0 and t_last > t_first and t_in_first > 0 and t_in_last > t_in_first
  let ratio = 96/(t_in_last - t_in_first)*(t_last - t_first)/3
  echo "divide_ratio_11g5_600mv = $&ratio"
end
destroy all

* ---------------------------------------------------------------- 10 GHz at 600 mVpp
* Run at the least tank swing of tt for the running current and the swing at the mixer pins.
alter Vin_p sin=[ 0.75 0.15 10g ]
alter Vin_n sin=[ 0.75 -0.15 10g ]
tran 2p 16n 0 2p
let lo_diff = v(lo_p) - v(lo_n)
let i_blocks = i(Vbuffer) + i(Vdivider)
meas tran i_chain avg i_blocks from=8n to=16n
meas tran lo_vpp pp lo_diff from=8n to=16n
let chain_blocks_ma = i_chain*1e3
let lo_vpp_diff_mv = lo_vpp*1e3
echo "chain_blocks_ma = $&chain_blocks_ma"
echo "lo_vpp_diff_mv = $&lo_vpp_diff_mv"
destroy all

* ---------------------------------------------------------------- standby
alter Iref dc=0
alter Ven dc=0
alter Vin_p sin=[ 0.75 0 13.4g ]
alter Vin_n sin=[ 0.75 0 13.4g ]
tran 10p 3n
let i_standby = -1
let i_total = i(Vbuffer) + i(Vdivider)
meas tran i_standby avg i_total from=2n to=3n
if i_standby > -1
  let standby_ua = i_standby*1e6
  echo "standby_ua = $&standby_ua"
end
.endc
.end
