lo10g core_band: tank resonance of the drawn core at band codes 0 and 15
* ------------------------------------------------------------------------------
* core_band.sp  Band-bank span of the core between its transformers
* ------------------------------------------------------------------------------
* The gate centre tap is held at vss, so M1 and M2 are off and the tank is
* passive. Its resonance is where the phase of the drain impedance crosses zero.

* ---------------------------------------------------------------- supplies
vdd vdd 0 {vdd}

* ---------------------------------------------------------------- core and transformers
xcore d_p d_n g_p g_n s_p s_n vctrl_int b0 b1 b2 b3 vdd 0 vco_core
xt1   d_p d_n vdd g_p g_n 0 xfmr_t1
xt2   s_p s_n 0 buf_p buf_n 0 xfmr_t2

* ---------------------------------------------------------------- tuning input at the hold voltage
vctrl vctrl 0 0.6
rctrl vctrl vctrl_int 10k
cctrl vctrl_int 0 20p

* ---------------------------------------------------------------- band bits, all four from one driver input
vband  band 0 0
rband  band band_in 50
xdrv0  b0 band_in vdd 0 sg13g2_buf_1
xdrv1  b1 band_in vdd 0 sg13g2_buf_1
xdrv2  b2 band_in vdd 0 sg13g2_buf_1
xdrv3  b3 band_in vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------- test current into d_p
itank d_n d_p dc 0 ac 1

.control
set num_threads=1
save vdd d_p d_n
op
let supply_now = v(vdd)
set supply = "$&supply_now"

* ---------------------------------------------------------------- code 0
ac lin 3001 7G 13G
let tank_phase = ph(v(d_p) - v(d_n))
let f_res = -1
meas ac f_res when tank_phase=0 fall=1
set f_low_band = "$&f_res"

* ---------------------------------------------------------------- code 15
alter vband dc = $supply
ac lin 3001 7G 13G
let tank_phase = ph(v(d_p) - v(d_n))
let f_res = -1
meas ac f_res when tank_phase=0 fall=1
set f_high_band = "$&f_res"

* ---------------------------------------------------------------- figures
let f_code0 = $f_low_band
let f_code15 = $f_high_band
if f_code0 > 0 and f_code15 > 0
  let f_code0_ghz = f_code0 / 1e9
  let f_code15_ghz = f_code15 / 1e9
  let band_span_pct = 100 * (f_code0 / f_code15 - 1)
  echo "f_code0_ghz = $&f_code0_ghz"
  echo "f_code15_ghz = $&f_code15_ghz"
  echo "band_span_pct = $&band_span_pct"
end
echo
shell sh $ROOT/tools/cpu_time.sh
.endc
.end
