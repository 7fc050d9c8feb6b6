* hold  Vctrl hold reference against a loop filter at 0.3 V and 0.9 V
* ------------------------------------------------------------------------------
* hold.sp  Hold isolation and release of vctrl_int
* ------------------------------------------------------------------------------

.include sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* ---------------------------------------------------------------- supply
vsupply vdd 0 {vdd}

* ---------------------------------------------------------------- inputs
* en and hold rise at 100 ns, hold is released at 1.5 us.
ven   en_src   0 pwl(0 0 100n 0 100.1n {vdd})
vhold hold_src 0 pwl(0 0 100n 0 100.1n {vdd} 1.5u {vdd} 1.5001u 0)
rens  en_src   en_a   50
rhlds hold_src hold_a 50
xbufen   en   en_a   vdd 0 sg13g2_buf_1
xbufhold hold hold_a vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------- loop filter at 0.3 V
vlow    low_src  0 0.3
rlow    low_src  vctrl_low 10k
clow    vctrl_low 0 20p
xholdlow vdd 0 en hold vctrl_low int_low vctrl_hold
xvarlow1 0 int_low 0 0 sg13_lv_nmos w=20u l=0.25u ng=10 m=1 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xvarlow2 0 int_low 0 0 sg13_lv_nmos w=20u l=0.25u ng=10 m=1 as=4.4p ad=3.8p ps=28.4u pd=23.8u

* ---------------------------------------------------------------- loop filter at 0.9 V
vhigh    high_src 0 0.9
rhigh    high_src vctrl_high 10k
chigh    vctrl_high 0 20p
xholdhigh vdd 0 en hold vctrl_high int_high vctrl_hold
xvarhigh1 0 int_high 0 0 sg13_lv_nmos w=20u l=0.25u ng=10 m=1 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xvarhigh2 0 int_high 0 0 sg13_lv_nmos w=20u l=0.25u ng=10 m=1 as=4.4p ad=3.8p ps=28.4u pd=23.8u

* ---------------------------------------------------------------- run
.save v(int_low) v(int_high)
.tran 1n 4u

.control
set num_threads=1
run

let held_low = -1
let held_high = -1
let released_low = -1
let released_high = -1
meas tran held_low      avg v(int_low)  from=1.4u to=1.5u
meas tran held_high     avg v(int_high) from=1.4u to=1.5u
meas tran released_low  avg v(int_low)  from=3.9u to=4u
meas tran released_high avg v(int_high) from=3.9u to=4u

if held_low > 0
  echo "hold_vctrl_int_low_v = $&held_low"
end
if held_high > 0
  echo "hold_vctrl_int_high_v = $&held_high"
end
if released_low > 0
  echo "released_vctrl_int_low_v = $&released_low"
end
if released_high > 0
  echo "released_vctrl_int_high_v = $&released_high"
end
echo
shell sh $ROOT/tools/cpu_time.sh
.endc
.end
