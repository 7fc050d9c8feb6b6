v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
bias_filter.sch  Replica mirror-gate noise filter with wake bypass
------------------------------------------------------------------------------} -1500 -960 0 0 0.4 0.4 {}
T {switch control} -1480 -840 0 0 0.4 0.4 {}
T {The switch also closes while en is low, so the reference's
own pull-up on vp holds the replica feed off. A pull-up on
the filtered node would leak into the filter resistor at 85 C.} -1480 -800 0 0 0.2 0.2 {}
T {filter and bypass switch} -240 -840 0 0 0.4 0.4 {}

N -1500 -760 1800 -760 {}
N -1500 0 1800 0 {}
N -640 -440 540 -440 {}
N -200 -200 1800 -200 {}

N -1400 -330 -1400 -760 {}
N -1400 -300 -1360 -300 {}
N -1360 -300 -1360 -760 {}
N -1400 -270 -1400 -150 {}
N -1400 -90 -1400 0 {}
N -1400 -120 -1360 -120 {}
N -1360 -120 -1360 0 {}
N -1440 -300 -1460 -300 {}
N -1460 -300 -1460 -120 {}
N -1460 -120 -1440 -120 {}
N -1500 -210 -1460 -210 {}
N -1400 -210 -1320 -210 {}

N -1100 -590 -1100 -760 {}
N -1100 -560 -1060 -560 {}
N -1060 -560 -1060 -760 {}
N -1100 -530 -1100 -470 {}
N -1100 -440 -1060 -440 {}
N -1060 -440 -1060 -560 {}
N -1100 -410 -1100 -150 {}
N -1100 -300 -900 -300 {}
N -900 -300 -900 -150 {}
N -1100 -90 -1100 0 {}
N -1100 -120 -1060 -120 {}
N -1060 -120 -1060 0 {}
N -900 -90 -900 0 {}
N -900 -120 -860 -120 {}
N -860 -120 -860 0 {}

N -480 -330 -480 -760 {}
N -480 -300 -440 -300 {}
N -440 -300 -440 -760 {}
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
N 540 -440 540 -350 {}
N 540 -290 540 -200 {}
N 540 -320 620 -320 {}

N 900 -350 900 -760 {}
N 900 -290 900 -200 {}
N 1220 -130 1220 -200 {}
N 1220 -70 1220 -40 {}
N 1220 -100 1260 -100 {}

C {iopin.sym} -640 -440 0 1 {name=p1 lab=in}
C {iopin.sym} 1800 -200 0 0 {name=p2 lab=out}
C {iopin.sym} -1500 -640 0 1 {name=p3 lab=bypass}
C {iopin.sym} -1500 -210 0 1 {name=p4 lab=en}
C {iopin.sym} -1500 -760 0 1 {name=p5 lab=vdd}
C {iopin.sym} -1500 0 0 1 {name=p6 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} -1420 -300 0 0 {name=MA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives two gates} -1350 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1420 -120 0 0 {name=MB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1320 -210 0 1 {name=l1 sig_type=std_logic lab=enb}

C {sg13g2_pr/sg13_lv_pmos.sym} -1120 -560 0 0 {name=MC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR of bypass and enb,
series pmos twice as wide} -1040 -590 0 0 0.2 0.2 {}
C {lab_pin.sym} -1140 -560 0 0 {name=l2 sig_type=std_logic lab=bypass}
C {sg13g2_pr/sg13_lv_pmos.sym} -1120 -440 0 0 {name=MD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1140 -440 0 0 {name=l3 sig_type=std_logic lab=enb}
C {lab_wire.sym} -1000 -300 0 0 {name=l4 sig_type=std_logic lab=swb}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 -120 0 0 {name=ME l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1140 -120 0 0 {name=l5 sig_type=std_logic lab=bypass}
C {sg13g2_pr/sg13_lv_nmos.sym} -920 -120 0 0 {name=MF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -940 -120 0 0 {name=l6 sig_type=std_logic lab=enb}

C {sg13g2_pr/sg13_lv_pmos.sym} -500 -300 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives two gates} -430 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -120 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -640 -210 0 0 {name=l7 sig_type=std_logic lab=swb}
C {lab_pin.sym} -400 -210 0 1 {name=l8 sig_type=std_logic lab=sw}

C {sg13g2_pr/rhigh.sym} -200 -320 0 0 {name=R1 w=0.5u l=1550u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {about 4.6 Mohm at tt; with
C1 and the MR1 gate the time
constant is about 3 us} -60 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -320 2 1 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {passes 0.6 to 0.9 V,
wide enough to charge C1
within the bypass at ss_cold} 240 -370 0 0 0.2 0.2 {}
C {lab_pin.sym} 140 -320 0 0 {name=l9 sig_type=std_logic lab=swb}
C {lab_pin.sym} 220 -320 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -320 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small, mainly cancels
the pmos charge} 670 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -320 0 0 {name=l11 sig_type=std_logic lab=sw}
C {lab_pin.sym} 620 -320 0 1 {name=l12 sig_type=std_logic lab=vss}

C {sg13g2_pr/cap_cmim.sym} 900 -320 0 0 {name=C1 model=cap_cmim spiceprefix=X w=11.5u l=11.5u m=1}
T {0.2 pF to vdd, so the
PMOS gate rides the supply,
small to keep vp light
during the bypass} 980 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy, takes back the
channel charge at release;
1.5 um leaves the replica
gate within 0.3 mV at tt,
ss_hot and ff_cold} 1300 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -100 0 0 {name=l13 sig_type=std_logic lab=sw}
C {lab_pin.sym} 1220 -40 0 0 {name=l14 sig_type=std_logic lab=out}
C {lab_pin.sym} 1260 -100 0 1 {name=l15 sig_type=std_logic lab=vdd}
