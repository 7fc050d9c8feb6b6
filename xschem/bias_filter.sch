v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
bias_filter.sch  Gate-bias noise filter with wake bypass
------------------------------------------------------------------------------} -640 -760 0 0 0.4 0.4 {}
T {bypass inverter} -620 -600 0 0 0.4 0.4 {}
T {The inverter runs from en because
the block has no supply pin.} -620 -550 0 0 0.2 0.2 {}
T {filter and bypass switch} -240 -600 0 0 0.4 0.4 {}
T {disable pull-down} 1480 -600 0 0 0.4 0.4 {}

N -640 0 1800 0 {}
N -640 -440 540 -440 {}
N -200 -200 1800 -200 {}

N -480 -330 -480 -360 {}
N -640 -360 -440 -360 {}
N -480 -300 -440 -300 {}
N -440 -300 -440 -360 {}
N -480 -270 -480 -150 {}
N -480 -90 -480 0 {}
N -480 -120 -440 -120 {}
N -440 -120 -440 0 {}
N -520 -300 -540 -300 {}
N -540 -300 -540 -120 {}
N -540 -120 -520 -120 {}
N -640 -210 -540 -210 {}
N -480 -210 -400 -210 {}

N -200 -440 -200 -350 {}
N -200 -290 -200 -200 {}
N 180 -440 180 -350 {}
N 180 -290 180 -200 {}
N 180 -320 220 -320 {}
N 220 -320 220 -200 {}
N 540 -440 540 -350 {}
N 540 -290 540 -200 {}
N 540 -320 620 -320 {}

N 900 -130 900 -200 {}
N 900 -70 900 0 {}
N 1220 -130 1220 -200 {}
N 1220 -70 1220 -50 {}
N 1220 -50 1260 -50 {}
N 1260 -50 1260 -200 {}
N 1220 -100 1260 -100 {}

N 1560 -130 1560 -200 {}
N 1560 -70 1560 0 {}
N 1560 -100 1600 -100 {}
N 1600 -100 1600 -200 {}

C {iopin.sym} -640 -440 0 1 {name=p1 lab=in}
C {iopin.sym} 1800 -200 0 0 {name=p2 lab=out}
C {iopin.sym} -640 -210 0 1 {name=p3 lab=bypass}
C {iopin.sym} -640 -360 0 1 {name=p4 lab=en}
C {iopin.sym} -640 0 0 1 {name=p5 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} -500 -300 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives one gate} -430 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -120 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives one gate} -430 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 -210 0 1 {name=l1 sig_type=std_logic lab=bypassb}

C {sg13g2_pr/rhigh.sym} -200 -320 0 0 {name=R1 w=0.5u l=744u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {2.2 Mohm at tt,
1.6 Mohm at bcs} -60 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -320 2 1 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {passes 0.9 V, own well
on out, wide for the
ss_cold lag} 240 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 140 -320 0 0 {name=l2 sig_type=std_logic lab=bypassb}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -320 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small, mainly cancels
the pmos charge} 670 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -320 0 0 {name=l3 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 620 -320 0 1 {name=l4 sig_type=std_logic lab=vss}

C {sg13g2_pr/cap_cmim.sym} 900 -100 0 0 {name=C1 model=cap_cmim spiceprefix=X w=17u l=17u m=1}
T {0.45 pF,
0.5 pF at wcs} 980 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half-size dummy, takes
back the channel charge
of M2 at release} 1280 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -100 0 0 {name=l5 sig_type=std_logic lab=bypass}

C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -100 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulls out to a threshold,
R1 does the rest} 1620 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -100 0 0 {name=l6 sig_type=std_logic lab=en}
