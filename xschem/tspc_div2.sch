v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
tspc_div2.sch  TSPC divide-by-two with standby preset
------------------------------------------------------------------------------} -200 -760 0 0 0.4 0.4 {}
T {first stage} 140 -620 0 0 0.4 0.4 {}
T {second stage} 500 -620 0 0 0.4 0.4 {}
T {third stage} 920 -620 0 0 0.4 0.4 {}
T {standby preset} 1200 -620 0 0 0.4 0.4 {}
T {output inverter} 1460 -620 0 0 0.4 0.4 {}
T {With en low and ck resting low every stage but the last is static,
so M10 holds the last stage high.} 1200 -590 0 0 0.2 0.2 {}

N -200 -540 1800 -540 {}
N -200 0 1800 0 {}

N -200 -340 -60 -340 {}
N -60 -280 -60 0 {}

N 220 -490 220 -540 {}
N 220 -460 260 -460 {}
N 260 -460 260 -540 {}
N 180 -460 120 -460 {}
N 220 -430 220 -370 {}
N 220 -340 260 -340 {}
N 260 -340 260 -460 {}
N 220 -310 220 -110 {}
N 220 -50 220 0 {}
N 220 -80 260 -80 {}
N 260 -80 260 0 {}
N 180 -80 120 -80 {}
N 120 -460 120 -80 {}
N 220 -200 540 -200 {}
N 440 -150 440 -200 {}
N 440 -90 440 0 {}

N 580 -490 580 -540 {}
N 580 -460 620 -460 {}
N 620 -460 620 -540 {}
N 580 -430 580 -230 {}
N 580 -170 580 -110 {}
N 580 -200 620 -200 {}
N 620 -200 620 -80 {}
N 580 -80 620 -80 {}
N 620 -80 620 0 {}
N 580 -50 580 0 {}
N 580 -330 900 -330 {}
N 780 -280 780 -330 {}
N 780 -220 780 0 {}

N 1000 -490 1000 -540 {}
N 1000 -460 1040 -460 {}
N 1040 -460 1040 -540 {}
N 960 -460 900 -460 {}
N 1000 -430 1000 -230 {}
N 1000 -170 1000 -110 {}
N 1000 -200 1040 -200 {}
N 1040 -200 1040 -80 {}
N 1000 -80 1040 -80 {}
N 1040 -80 1040 0 {}
N 1000 -50 1000 0 {}
N 960 -80 900 -80 {}
N 900 -460 900 -80 {}
N 1000 -300 120 -300 {}
N 1000 -300 1460 -300 {}
N 1160 -250 1160 -300 {}
N 1160 -190 1160 0 {}

N 1280 -490 1280 -540 {}
N 1280 -460 1320 -460 {}
N 1320 -460 1320 -540 {}
N 1280 -430 1280 -300 {}

N 1540 -490 1540 -540 {}
N 1540 -460 1580 -460 {}
N 1580 -460 1580 -540 {}
N 1500 -460 1460 -460 {}
N 1460 -460 1460 -80 {}
N 1500 -80 1460 -80 {}
N 1540 -430 1540 -110 {}
N 1540 -50 1540 0 {}
N 1540 -80 1580 -80 {}
N 1580 -80 1580 0 {}
N 1540 -270 1800 -270 {}
N 1720 -250 1720 -270 {}
N 1720 -190 1720 0 {}

C {iopin.sym} -200 -340 0 1 {name=p1 lab=ck}
C {iopin.sym} 1800 -270 0 0 {name=p2 lab=q}
C {iopin.sym} -200 -460 0 1 {name=p3 lab=en}
C {iopin.sym} -200 -540 0 1 {name=p4 lab=vdd}
C {iopin.sym} -200 0 0 1 {name=p5 lab=vss}

C {sg13g2_pr/cap_cpara.sym} -60 -310 0 0 {name=CW_ck model=cparasitic C=3f spiceprefix=X}
T {clock input
route} -45 -270 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 -460 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input gate, sized with
the clock gate in series} 270 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -340 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clock gate of the
first stage} 270 -350 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -340 0 0 {name=l1 sig_type=std_logic lab=ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -80 0 0 {name=M3 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down of the
first stage} 270 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 -120 0 0 {name=CW_latch model=cparasitic C=1f spiceprefix=X}
T {local} 455 -100 0 0 0.2 0.2 {}
C {lab_wire.sym} 340 -200 0 0 {name=l2 sig_type=std_logic lab=latch}

C {sg13g2_pr/sg13_lv_pmos.sym} 560 -460 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge while
ck is low} 630 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -460 0 0 {name=l3 sig_type=std_logic lab=ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -200 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {evaluate, two
in series} 630 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -80 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {evaluate, two
in series} 630 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -80 0 0 {name=l4 sig_type=std_logic lab=ck}
C {sg13g2_pr/cap_cpara.sym} 780 -250 0 0 {name=CW_precharge model=cparasitic C=1f spiceprefix=X}
T {local} 795 -230 0 0 0.2 0.2 {}
C {lab_wire.sym} 700 -330 0 0 {name=l5 sig_type=std_logic lab=precharge}

C {sg13g2_pr/sg13_lv_pmos.sym} 980 -460 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-up of the
output stage} 1050 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -200 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down, two
in series} 1050 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 -200 0 0 {name=l6 sig_type=std_logic lab=ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -80 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down, two
in series} 1050 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1160 -220 0 0 {name=CW_state model=cparasitic C=1f spiceprefix=X}
T {local} 1175 -200 0 0 0.2 0.2 {}
C {lab_wire.sym} 1400 -300 0 0 {name=l7 sig_type=std_logic lab=state}

C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -460 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak, meets no
opposing device
in standby} 1330 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 -460 0 0 {name=l8 sig_type=std_logic lab=en}

C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -460 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the next clock
or the logic, 20 fF} 1590 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -80 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the next clock
or the logic, 20 fF} 1590 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1720 -220 0 0 {name=CW_q model=cparasitic C=5f spiceprefix=X}
T {route to the
next stage} 1735 -200 0 0 0.2 0.2 {}
