* ------------------------------------------------------------------------------
* cml_to_cmos.spice  CML to rail-to-rail clock converter
* ------------------------------------------------------------------------------
.subckt cml_to_cmos in_p in_n out ibias en vdd vss
* tail bias
XMB ibias ibias vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1 ; 20 uA reference
XMT tail ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u m=1 ; 160 uA tail, eight diode copies
* input pair
XM1 mirror in_n tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1 ; switches fully on 0.3 V of CML swing
XM2 amp in_p tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1 ; switches fully on 0.3 V of CML swing
* mirror load
XM3 mirror mirror vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u m=1 ; diode, pole well above 3.4 GHz
XM4 amp mirror vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u m=1 ; pulls amp to vdd within 60 ps
* standby clamp
* Amp is held at vdd, not vss, because the untailed pair would otherwise conduct into it.
XM5 amp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1 ; holds amp high so out rests low with en low
* output inverter
XM6 out amp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u m=1 ; drives the first flip-flop clock, 15 fF
XM7 out amp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u m=1 ; drives the first flip-flop clock, 15 fF
* wire loads
XCW_in_p in_p vss cparasitic C=5f ; route from the second divider
XCW_in_n in_n vss cparasitic C=5f ; route from the second divider
XCW_amp amp vss cparasitic C=2f ; local
XCW_out out vss cparasitic C=5f ; route to the first flip-flop
.ends cml_to_cmos
