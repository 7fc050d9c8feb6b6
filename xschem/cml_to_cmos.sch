v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
cml_to_cmos.sch  CML to rail-to-rail clock converter
------------------------------------------------------------------------------} 0 -780 0 0 0.4 0.4 {}
T {input pair and mirror load} 340 -640 0 0 0.4 0.4 {}
T {standby clamp} 940 -640 0 0 0.4 0.4 {}
T {output inverter} 1200 -640 0 0 0.4 0.4 {}
T {tail bias} 320 40 0 0 0.4 0.4 {}
T {Amp is held at vdd, not vss, because the untailed pair
would otherwise conduct into it.} 940 -605 0 0 0.2 0.2 {}

N 0 -560 1560 -560 {}
N 0 0 1560 0 {}

N 0 -360 120 -360 {}
N 0 -260 440 -260 {}
N 200 -230 200 -260 {}
N 0 -150 340 -150 {}

N 340 -110 340 -150 {}
N 340 -130 400 -130 {}
N 400 -130 400 -80 {}
N 380 -80 580 -80 {}
N 340 -50 340 0 {}
N 340 -80 300 -80 {}
N 300 -80 300 0 {}
N 620 -50 620 0 {}
N 620 -80 660 -80 {}
N 660 -80 660 0 {}
N 620 -110 620 -200 {}

N 480 -230 480 -200 {}
N 480 -200 760 -200 {}
N 760 -200 760 -230 {}
N 480 -260 580 -260 {}
N 760 -260 660 -260 {}
N 800 -260 840 -260 {}

N 480 -510 480 -560 {}
N 480 -480 440 -480 {}
N 440 -480 440 -560 {}
N 760 -510 760 -560 {}
N 760 -480 800 -480 {}
N 800 -480 800 -560 {}
N 520 -480 720 -480 {}
N 480 -420 560 -420 {}
N 560 -420 560 -480 {}
N 480 -450 480 -290 {}
N 760 -450 760 -290 {}
N 760 -360 1200 -360 {}

N 1020 -510 1020 -560 {}
N 1020 -480 1060 -480 {}
N 1060 -480 1060 -560 {}
N 1020 -450 1020 -360 {}
N 1120 -330 1120 -360 {}
N 1120 -270 1120 0 {}

N 1260 -510 1260 -560 {}
N 1260 -480 1300 -480 {}
N 1300 -480 1300 -560 {}
N 1220 -480 1200 -480 {}
N 1200 -480 1200 -80 {}
N 1220 -80 1200 -80 {}
N 1260 -450 1260 -110 {}
N 1260 -50 1260 0 {}
N 1260 -80 1300 -80 {}
N 1300 -80 1300 0 {}
N 1260 -280 1560 -280 {}
N 1460 -250 1460 -280 {}
N 1460 -190 1460 0 {}

C {iopin.sym} 0 -360 0 1 {name=p1 lab=in_p}
C {iopin.sym} 0 -260 0 1 {name=p2 lab=in_n}
C {iopin.sym} 1560 -280 0 0 {name=p3 lab=out}
C {iopin.sym} 0 -150 0 1 {name=p4 lab=ibias}
C {iopin.sym} 0 -440 0 1 {name=p5 lab=en}
C {iopin.sym} 0 -560 0 1 {name=p6 lab=vdd}
C {iopin.sym} 0 0 0 1 {name=p7 lab=vss}

C {sg13g2_pr/cap_cpara.sym} 120 -330 0 0 {name=CW_in_p model=cparasitic C=5f spiceprefix=X}
T {route from the
second divider} 190 -350 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -300 0 0 {name=l1 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 -200 0 0 {name=CW_in_n model=cparasitic C=5f spiceprefix=X}
T {route from the
second divider} 275 -225 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -170 0 0 {name=l2 sig_type=std_logic lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 360 -80 0 1 {name=MB l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 uA reference} 420 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -80 0 0 {name=MT l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {160 uA tail, eight
diode copies} 670 -90 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 460 -260 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switches fully on
0.3 V of CML swing} 330 -305 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -260 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -260 0 1 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switches fully on
0.3 V of CML swing} 850 -305 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 -260 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -260 0 1 {name=l5 sig_type=std_logic lab=in_p}
C {lab_wire.sym} 620 -200 0 0 {name=l6 sig_type=std_logic lab=tail}

C {sg13g2_pr/sg13_lv_pmos.sym} 500 -480 0 1 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode, pole well
above 3.4 GHz} 300 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -480 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulls amp to vdd
within 60 ps} 810 -490 0 0 0.2 0.2 {}
C {lab_wire.sym} 480 -380 0 0 {name=l7 sig_type=std_logic lab=mirror}
C {lab_wire.sym} 900 -360 0 0 {name=l8 sig_type=std_logic lab=amp}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -480 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds amp high so out
rests low with en low} 1070 -490 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -480 0 0 {name=l9 sig_type=std_logic lab=en}
C {sg13g2_pr/cap_cpara.sym} 1120 -300 0 0 {name=CW_amp model=cparasitic C=2f spiceprefix=X}
T {local} 1135 -260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -480 0 0 {name=M7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the first
flip-flop clock, 15 fF} 1310 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -80 0 0 {name=M6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the first
flip-flop clock, 15 fF} 1310 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 -220 0 0 {name=CW_out model=cparasitic C=5f spiceprefix=X}
T {route to the first
flip-flop} 1475 -175 0 0 0.2 0.2 {}
