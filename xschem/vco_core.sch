v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_core  Colpitts pair, source varactors and band bank} -1000 -1820 0 0 0.6 0.6 {}
T {Drawn in layout, so the wire loads come from extraction.} -1000 -1770 0 0 0.3 0.3 {}
C {iopin.sym} -1000 -360 0 1 {name=p1 lab=d_p}
C {iopin.sym} 1000 -360 0 0 {name=p2 lab=d_n}
C {iopin.sym} -1000 -260 0 1 {name=p3 lab=g_p}
C {iopin.sym} 1000 -260 0 0 {name=p4 lab=g_n}
C {iopin.sym} -1000 -160 0 1 {name=p5 lab=s_p}
C {iopin.sym} 1000 -160 0 0 {name=p6 lab=s_n}
C {ipin.sym} -1000 -40 0 0 {name=p7 lab=vctrl_int}
C {ipin.sym} -1000 -1620 0 0 {name=p8 lab=b0}
C {ipin.sym} -1000 -1580 0 0 {name=p9 lab=b1}
C {ipin.sym} -1000 -1540 0 0 {name=p10 lab=b2}
C {ipin.sym} -1000 -1500 0 0 {name=p11 lab=b3}
C {iopin.sym} -1000 -1680 0 1 {name=p12 lab=vdd}
C {iopin.sym} -1000 100 0 1 {name=p13 lab=vss}
T {lift drivers} -1000 -1470 0 0 0.4 0.4 {}
N -1000 -1680 -340 -1680 {lab=vdd}
N -340 -1680 -310 -1680 {lab=vdd}
N -310 -1680 -100 -1680 {lab=vdd}
N -100 -1680 -70 -1680 {lab=vdd}
N -70 -1680 140 -1680 {lab=vdd}
N 140 -1680 170 -1680 {lab=vdd}
N 170 -1680 380 -1680 {lab=vdd}
N 380 -1680 410 -1680 {lab=vdd}
T {SP0 to SP3 raise the bank nodes when open} -420 -1630 0 1 0.2 0.2 {}
T {SN0 to SN3 pull the bank nodes to vss when closed} -420 -1500 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -1600 0 0 {name=SP0 model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -1500 0 0 {name=SN0 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
N -340 -1680 -340 -1630 {lab=vdd}
N -340 -1600 -310 -1600 {lab=vdd}
N -310 -1600 -310 -1680 {lab=vdd}
N -340 -1570 -340 -1550 {lab=lift0}
N -340 -1550 -340 -1530 {lab=lift0}
N -340 -1550 -280 -1550 {lab=lift0}
C {lab_pin.sym} -280 -1550 0 1 {name=l1 sig_type=std_logic lab=lift0}
N -380 -1600 -380 -1550 {lab=b0}
N -380 -1550 -380 -1500 {lab=b0}
N -380 -1550 -440 -1550 {lab=b0}
C {lab_pin.sym} -440 -1550 0 0 {name=l2 sig_type=std_logic lab=b0}
N -340 -1470 -340 -1440 {lab=vss}
N -340 -1500 -310 -1500 {lab=vss}
N -310 -1500 -310 -1440 {lab=vss}
N -310 -1440 -340 -1440 {lab=vss}
N -340 -1440 -340 -1420 {lab=vss}
C {lab_pin.sym} -340 -1420 3 0 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -1600 0 0 {name=SP1 model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -1500 0 0 {name=SN1 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
N -100 -1680 -100 -1630 {lab=vdd}
N -100 -1600 -70 -1600 {lab=vdd}
N -70 -1600 -70 -1680 {lab=vdd}
N -100 -1570 -100 -1550 {lab=lift1}
N -100 -1550 -100 -1530 {lab=lift1}
N -100 -1550 -40 -1550 {lab=lift1}
C {lab_pin.sym} -40 -1550 0 1 {name=l4 sig_type=std_logic lab=lift1}
N -140 -1600 -140 -1550 {lab=b1}
N -140 -1550 -140 -1500 {lab=b1}
N -140 -1550 -200 -1550 {lab=b1}
C {lab_pin.sym} -200 -1550 0 0 {name=l5 sig_type=std_logic lab=b1}
N -100 -1470 -100 -1440 {lab=vss}
N -100 -1500 -70 -1500 {lab=vss}
N -70 -1500 -70 -1440 {lab=vss}
N -70 -1440 -100 -1440 {lab=vss}
N -100 -1440 -100 -1420 {lab=vss}
C {lab_pin.sym} -100 -1420 3 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -1600 0 0 {name=SP2 model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -1500 0 0 {name=SN2 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
N 140 -1680 140 -1630 {lab=vdd}
N 140 -1600 170 -1600 {lab=vdd}
N 170 -1600 170 -1680 {lab=vdd}
N 140 -1570 140 -1550 {lab=lift2}
N 140 -1550 140 -1530 {lab=lift2}
N 140 -1550 200 -1550 {lab=lift2}
C {lab_pin.sym} 200 -1550 0 1 {name=l7 sig_type=std_logic lab=lift2}
N 100 -1600 100 -1550 {lab=b2}
N 100 -1550 100 -1500 {lab=b2}
N 100 -1550 40 -1550 {lab=b2}
C {lab_pin.sym} 40 -1550 0 0 {name=l8 sig_type=std_logic lab=b2}
N 140 -1470 140 -1440 {lab=vss}
N 140 -1500 170 -1500 {lab=vss}
N 170 -1500 170 -1440 {lab=vss}
N 170 -1440 140 -1440 {lab=vss}
N 140 -1440 140 -1420 {lab=vss}
C {lab_pin.sym} 140 -1420 3 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -1600 0 0 {name=SP3 model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -1500 0 0 {name=SN3 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
N 380 -1680 380 -1630 {lab=vdd}
N 380 -1600 410 -1600 {lab=vdd}
N 410 -1600 410 -1680 {lab=vdd}
N 380 -1570 380 -1550 {lab=lift3}
N 380 -1550 380 -1530 {lab=lift3}
N 380 -1550 440 -1550 {lab=lift3}
C {lab_pin.sym} 440 -1550 0 1 {name=l10 sig_type=std_logic lab=lift3}
N 340 -1600 340 -1550 {lab=b3}
N 340 -1550 340 -1500 {lab=b3}
N 340 -1550 280 -1550 {lab=b3}
C {lab_pin.sym} 280 -1550 0 0 {name=l11 sig_type=std_logic lab=b3}
N 380 -1470 380 -1440 {lab=vss}
N 380 -1500 410 -1500 {lab=vss}
N 410 -1500 410 -1440 {lab=vss}
N 410 -1440 380 -1440 {lab=vss}
N 380 -1440 380 -1420 {lab=vss}
C {lab_pin.sym} 380 -1420 3 0 {name=l12 sig_type=std_logic lab=vss}
T {band bank} -1000 -1420 0 0 0.4 0.4 {}
N -800 -1340 -800 -1100 {lab=d_p}
N -800 -1100 -800 -860 {lab=d_p}
N -800 -860 -800 -620 {lab=d_p}
N -800 -620 -800 -360 {lab=d_p}
N 800 -1340 800 -1100 {lab=d_n}
N 800 -1100 800 -860 {lab=d_n}
N 800 -860 800 -620 {lab=d_n}
N 800 -620 800 -360 {lab=d_n}
T {bit 3} -1000 -1370 0 0 0.3 0.3 {}
T {CB3P 11.9 fF units, about 1.0% band step on the drawn core} -830 -1335 0 1 0.2 0.2 {}
T {CB3PT 2 fF trim, returns the fixed lift-node parasitic so the bits stay binary} -830 -1305 0 1 0.2 0.2 {}
N -800 -1340 -760 -1340 {lab=d_p}
N -760 -1340 -620 -1340 {lab=d_p}
C {sg13g2_pr/cap_cmim.sym} -760 -1310 0 0 {name=CB3P[7:0] model=cap_cmim w=2.76u l=2.76u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -620 -1310 0 0 {name=CB3PT model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
N -760 -1280 -620 -1280 {lab=x3_p}
N -620 -1280 -500 -1280 {lab=x3_p}
N -500 -1280 -440 -1280 {lab=x3_p}
N -440 -1280 -300 -1280 {lab=x3_p}
N -300 -1280 -30 -1280 {lab=x3_p}
C {lab_wire.sym} -300 -1280 0 0 {name=l13 sig_type=std_logic lab=x3_p}
C {sg13g2_pr/rhigh.sym} -500 -1310 2 1 {name=RU3P model=rhigh w=0.5u l=20u b=0 m=1 body=vss spiceprefix=X}
N -500 -1340 -500 -1360 {lab=lift3}
C {lab_pin.sym} -500 -1360 1 0 {name=l14 sig_type=std_logic lab=lift3}
C {sg13g2_pr/rhigh.sym} -440 -1250 0 0 {name=RD3P model=rhigh w=0.5u l=20u b=0 m=1 body=vss spiceprefix=X}
N -440 -1220 -440 -1200 {lab=vss}
C {lab_pin.sym} -440 -1200 3 0 {name=l15 sig_type=std_logic lab=vss}
T {RU3P, RD3P 60 kohm, half of vdd on the open switch nodes} -340 -1268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1300 3 1 {name=S3 model=sg13_lv_nmos w=50.4u l=0.13u ng=16 m=1 spiceprefix=X}
N 0 -1320 0 -1360 {lab=b3}
C {lab_pin.sym} 0 -1360 1 0 {name=l16 sig_type=std_logic lab=b3}
N 0 -1280 0 -1240 {lab=vss}
C {lab_pin.sym} 0 -1240 3 0 {name=l17 sig_type=std_logic lab=vss}
T {S3 13 ohm on, Q about 25 with its 8 unit pairs} 0 -1195 0 0 0.2 0.2 {hcenter=true}
N 800 -1340 760 -1340 {lab=d_n}
N 760 -1340 620 -1340 {lab=d_n}
C {sg13g2_pr/cap_cmim.sym} 760 -1310 0 1 {name=CB3N[7:0] model=cap_cmim w=2.76u l=2.76u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 620 -1310 0 1 {name=CB3NT model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
N 760 -1280 620 -1280 {lab=x3_n}
N 620 -1280 500 -1280 {lab=x3_n}
N 500 -1280 440 -1280 {lab=x3_n}
N 440 -1280 300 -1280 {lab=x3_n}
N 300 -1280 30 -1280 {lab=x3_n}
C {lab_wire.sym} 300 -1280 0 0 {name=l18 sig_type=std_logic lab=x3_n}
C {sg13g2_pr/rhigh.sym} 500 -1310 2 0 {name=RU3N model=rhigh w=0.5u l=20u b=0 m=1 body=vss spiceprefix=X}
N 500 -1340 500 -1360 {lab=lift3}
C {lab_pin.sym} 500 -1360 1 0 {name=l19 sig_type=std_logic lab=lift3}
C {sg13g2_pr/rhigh.sym} 440 -1250 0 1 {name=RD3N model=rhigh w=0.5u l=20u b=0 m=1 body=vss spiceprefix=X}
N 440 -1220 440 -1200 {lab=vss}
C {lab_pin.sym} 440 -1200 3 0 {name=l20 sig_type=std_logic lab=vss}
T {RU3N, RD3N 60 kohm, half of vdd on the open switch nodes} 340 -1268 0 1 0.2 0.2 {}
T {CB3N 11.9 fF units, about 1.0% band step on the drawn core} 830 -1335 0 0 0.2 0.2 {}
T {CB3NT 2 fF trim, returns the fixed lift-node parasitic so the bits stay binary} 830 -1305 0 0 0.2 0.2 {}
T {bit 2} -1000 -1130 0 0 0.3 0.3 {}
T {CB2P 11.9 fF units, about 1.0% band step on the drawn core} -830 -1095 0 1 0.2 0.2 {}
T {CB2PT 2 fF trim, returns the fixed lift-node parasitic so the bits stay binary} -830 -1065 0 1 0.2 0.2 {}
N -800 -1100 -760 -1100 {lab=d_p}
N -760 -1100 -620 -1100 {lab=d_p}
C {sg13g2_pr/cap_cmim.sym} -760 -1070 0 0 {name=CB2P[3:0] model=cap_cmim w=2.76u l=2.76u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -620 -1070 0 0 {name=CB2PT model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
N -760 -1040 -620 -1040 {lab=x2_p}
N -620 -1040 -500 -1040 {lab=x2_p}
N -500 -1040 -440 -1040 {lab=x2_p}
N -440 -1040 -300 -1040 {lab=x2_p}
N -300 -1040 -30 -1040 {lab=x2_p}
C {lab_wire.sym} -300 -1040 0 0 {name=l21 sig_type=std_logic lab=x2_p}
C {sg13g2_pr/rhigh.sym} -500 -1070 2 1 {name=RU2P model=rhigh w=0.5u l=20u b=0 m=1 body=vss spiceprefix=X}
N -500 -1100 -500 -1120 {lab=lift2}
C {lab_pin.sym} -500 -1120 1 0 {name=l22 sig_type=std_logic lab=lift2}
C {sg13g2_pr/rhigh.sym} -440 -1010 0 0 {name=RD2P model=rhigh w=0.5u l=20u b=0 m=1 body=vss spiceprefix=X}
N -440 -980 -440 -960 {lab=vss}
C {lab_pin.sym} -440 -960 3 0 {name=l23 sig_type=std_logic lab=vss}
T {RU2P, RD2P 60 kohm, half of vdd on the open switch nodes} -340 -1028 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1060 3 1 {name=S2 model=sg13_lv_nmos w=25.2u l=0.13u ng=8 m=1 spiceprefix=X}
N 0 -1080 0 -1120 {lab=b2}
C {lab_pin.sym} 0 -1120 1 0 {name=l24 sig_type=std_logic lab=b2}
N 0 -1040 0 -1000 {lab=vss}
C {lab_pin.sym} 0 -1000 3 0 {name=l25 sig_type=std_logic lab=vss}
T {S2 26 ohm on, Q about 25 with its 4 unit pairs} 0 -955 0 0 0.2 0.2 {hcenter=true}
N 800 -1100 760 -1100 {lab=d_n}
N 760 -1100 620 -1100 {lab=d_n}
C {sg13g2_pr/cap_cmim.sym} 760 -1070 0 1 {name=CB2N[3:0] model=cap_cmim w=2.76u l=2.76u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 620 -1070 0 1 {name=CB2NT model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
N 760 -1040 620 -1040 {lab=x2_n}
N 620 -1040 500 -1040 {lab=x2_n}
N 500 -1040 440 -1040 {lab=x2_n}
N 440 -1040 300 -1040 {lab=x2_n}
N 300 -1040 30 -1040 {lab=x2_n}
C {lab_wire.sym} 300 -1040 0 0 {name=l26 sig_type=std_logic lab=x2_n}
C {sg13g2_pr/rhigh.sym} 500 -1070 2 0 {name=RU2N model=rhigh w=0.5u l=20u b=0 m=1 body=vss spiceprefix=X}
N 500 -1100 500 -1120 {lab=lift2}
C {lab_pin.sym} 500 -1120 1 0 {name=l27 sig_type=std_logic lab=lift2}
C {sg13g2_pr/rhigh.sym} 440 -1010 0 1 {name=RD2N model=rhigh w=0.5u l=20u b=0 m=1 body=vss spiceprefix=X}
N 440 -980 440 -960 {lab=vss}
C {lab_pin.sym} 440 -960 3 0 {name=l28 sig_type=std_logic lab=vss}
T {RU2N, RD2N 60 kohm, half of vdd on the open switch nodes} 340 -1028 0 1 0.2 0.2 {}
T {CB2N 11.9 fF units, about 1.0% band step on the drawn core} 830 -1095 0 0 0.2 0.2 {}
T {CB2NT 2 fF trim, returns the fixed lift-node parasitic so the bits stay binary} 830 -1065 0 0 0.2 0.2 {}
T {bit 1} -1000 -890 0 0 0.3 0.3 {}
T {CB1P 11.9 fF units, about 1.0% band step on the drawn core} -830 -855 0 1 0.2 0.2 {}
T {CB1PT 2 fF trim, returns the fixed lift-node parasitic so the bits stay binary} -830 -825 0 1 0.2 0.2 {}
N -800 -860 -760 -860 {lab=d_p}
N -760 -860 -620 -860 {lab=d_p}
C {sg13g2_pr/cap_cmim.sym} -760 -830 0 0 {name=CB1P[1:0] model=cap_cmim w=2.76u l=2.76u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -620 -830 0 0 {name=CB1PT model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
N -760 -800 -620 -800 {lab=x1_p}
N -620 -800 -500 -800 {lab=x1_p}
N -500 -800 -440 -800 {lab=x1_p}
N -440 -800 -300 -800 {lab=x1_p}
N -300 -800 -30 -800 {lab=x1_p}
C {lab_wire.sym} -300 -800 0 0 {name=l29 sig_type=std_logic lab=x1_p}
C {sg13g2_pr/rhigh.sym} -500 -830 2 1 {name=RU1P model=rhigh w=0.5u l=20u b=0 m=1 body=vss spiceprefix=X}
N -500 -860 -500 -880 {lab=lift1}
C {lab_pin.sym} -500 -880 1 0 {name=l30 sig_type=std_logic lab=lift1}
C {sg13g2_pr/rhigh.sym} -440 -770 0 0 {name=RD1P model=rhigh w=0.5u l=20u b=0 m=1 body=vss spiceprefix=X}
N -440 -740 -440 -720 {lab=vss}
C {lab_pin.sym} -440 -720 3 0 {name=l31 sig_type=std_logic lab=vss}
T {RU1P, RD1P 60 kohm, half of vdd on the open switch nodes} -340 -788 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -820 3 1 {name=S1 model=sg13_lv_nmos w=12.6u l=0.13u ng=4 m=1 spiceprefix=X}
N 0 -840 0 -880 {lab=b1}
C {lab_pin.sym} 0 -880 1 0 {name=l32 sig_type=std_logic lab=b1}
N 0 -800 0 -760 {lab=vss}
C {lab_pin.sym} 0 -760 3 0 {name=l33 sig_type=std_logic lab=vss}
T {S1 52 ohm on, Q about 25 with its 2 unit pairs} 0 -715 0 0 0.2 0.2 {hcenter=true}
N 800 -860 760 -860 {lab=d_n}
N 760 -860 620 -860 {lab=d_n}
C {sg13g2_pr/cap_cmim.sym} 760 -830 0 1 {name=CB1N[1:0] model=cap_cmim w=2.76u l=2.76u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 620 -830 0 1 {name=CB1NT model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
N 760 -800 620 -800 {lab=x1_n}
N 620 -800 500 -800 {lab=x1_n}
N 500 -800 440 -800 {lab=x1_n}
N 440 -800 300 -800 {lab=x1_n}
N 300 -800 30 -800 {lab=x1_n}
C {lab_wire.sym} 300 -800 0 0 {name=l34 sig_type=std_logic lab=x1_n}
C {sg13g2_pr/rhigh.sym} 500 -830 2 0 {name=RU1N model=rhigh w=0.5u l=20u b=0 m=1 body=vss spiceprefix=X}
N 500 -860 500 -880 {lab=lift1}
C {lab_pin.sym} 500 -880 1 0 {name=l35 sig_type=std_logic lab=lift1}
C {sg13g2_pr/rhigh.sym} 440 -770 0 1 {name=RD1N model=rhigh w=0.5u l=20u b=0 m=1 body=vss spiceprefix=X}
N 440 -740 440 -720 {lab=vss}
C {lab_pin.sym} 440 -720 3 0 {name=l36 sig_type=std_logic lab=vss}
T {RU1N, RD1N 60 kohm, half of vdd on the open switch nodes} 340 -788 0 1 0.2 0.2 {}
T {CB1N 11.9 fF units, about 1.0% band step on the drawn core} 830 -855 0 0 0.2 0.2 {}
T {CB1NT 2 fF trim, returns the fixed lift-node parasitic so the bits stay binary} 830 -825 0 0 0.2 0.2 {}
T {bit 0} -1000 -650 0 0 0.3 0.3 {}
T {CB0P 11.9 fF unit, about 1.0% band step on the drawn core} -830 -615 0 1 0.2 0.2 {}
T {CB0PT 2 fF trim, returns the fixed lift-node parasitic so the bits stay binary} -830 -585 0 1 0.2 0.2 {}
N -800 -620 -760 -620 {lab=d_p}
N -760 -620 -620 -620 {lab=d_p}
C {sg13g2_pr/cap_cmim.sym} -760 -590 0 0 {name=CB0P model=cap_cmim w=2.76u l=2.76u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -620 -590 0 0 {name=CB0PT model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
N -760 -560 -620 -560 {lab=x0_p}
N -620 -560 -500 -560 {lab=x0_p}
N -500 -560 -440 -560 {lab=x0_p}
N -440 -560 -300 -560 {lab=x0_p}
N -300 -560 -30 -560 {lab=x0_p}
C {lab_wire.sym} -300 -560 0 0 {name=l37 sig_type=std_logic lab=x0_p}
C {sg13g2_pr/rhigh.sym} -500 -590 2 1 {name=RU0P model=rhigh w=0.5u l=20u b=0 m=1 body=vss spiceprefix=X}
N -500 -620 -500 -640 {lab=lift0}
C {lab_pin.sym} -500 -640 1 0 {name=l38 sig_type=std_logic lab=lift0}
C {sg13g2_pr/rhigh.sym} -440 -530 0 0 {name=RD0P model=rhigh w=0.5u l=20u b=0 m=1 body=vss spiceprefix=X}
N -440 -500 -440 -480 {lab=vss}
C {lab_pin.sym} -440 -480 3 0 {name=l39 sig_type=std_logic lab=vss}
T {RU0P, RD0P 60 kohm, half of vdd on the open switch nodes} -340 -548 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -580 3 1 {name=S0 model=sg13_lv_nmos w=6.3u l=0.13u ng=2 m=1 spiceprefix=X}
N 0 -600 0 -640 {lab=b0}
C {lab_pin.sym} 0 -640 1 0 {name=l40 sig_type=std_logic lab=b0}
N 0 -560 0 -520 {lab=vss}
C {lab_pin.sym} 0 -520 3 0 {name=l41 sig_type=std_logic lab=vss}
T {S0 105 ohm on, Q about 25 with its 1 unit pair} 0 -475 0 0 0.2 0.2 {hcenter=true}
N 800 -620 760 -620 {lab=d_n}
N 760 -620 620 -620 {lab=d_n}
C {sg13g2_pr/cap_cmim.sym} 760 -590 0 1 {name=CB0N model=cap_cmim w=2.76u l=2.76u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 620 -590 0 1 {name=CB0NT model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
N 760 -560 620 -560 {lab=x0_n}
N 620 -560 500 -560 {lab=x0_n}
N 500 -560 440 -560 {lab=x0_n}
N 440 -560 300 -560 {lab=x0_n}
N 300 -560 30 -560 {lab=x0_n}
C {lab_wire.sym} 300 -560 0 0 {name=l42 sig_type=std_logic lab=x0_n}
C {sg13g2_pr/rhigh.sym} 500 -590 2 0 {name=RU0N model=rhigh w=0.5u l=20u b=0 m=1 body=vss spiceprefix=X}
N 500 -620 500 -640 {lab=lift0}
C {lab_pin.sym} 500 -640 1 0 {name=l43 sig_type=std_logic lab=lift0}
C {sg13g2_pr/rhigh.sym} 440 -530 0 1 {name=RD0N model=rhigh w=0.5u l=20u b=0 m=1 body=vss spiceprefix=X}
N 440 -500 440 -480 {lab=vss}
C {lab_pin.sym} 440 -480 3 0 {name=l44 sig_type=std_logic lab=vss}
T {RU0N, RD0N 60 kohm, half of vdd on the open switch nodes} 340 -548 0 1 0.2 0.2 {}
T {CB0N 11.9 fF unit, about 1.0% band step on the drawn core} 830 -615 0 0 0.2 0.2 {}
T {CB0NT 2 fF trim, returns the fixed lift-node parasitic so the bits stay binary} 830 -585 0 0 0.2 0.2 {}
T {core pair} -1000 -420 0 0 0.4 0.4 {}
N -1000 -360 -800 -360 {lab=d_p}
N -800 -360 -460 -360 {lab=d_p}
N -460 -360 -260 -360 {lab=d_p}
N 1000 -360 800 -360 {lab=d_n}
N 800 -360 460 -360 {lab=d_n}
N 460 -360 260 -360 {lab=d_n}
T {M1 1.2 mA at rest, gm for start-up at code 15} -780 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -260 0 0 {name=M1 model=sg13_lv_nmos w=40u l=0.13u ng=20 m=1 spiceprefix=X}
N -460 -290 -460 -360 {lab=d_p}
N -1000 -260 -500 -260 {lab=g_p}
N -460 -260 -380 -260 {lab=vss}
C {lab_pin.sym} -380 -260 0 1 {name=l45 sig_type=std_logic lab=vss}
N -460 -230 -460 -160 {lab=s_p}
T {M2 1.2 mA at rest, gm for start-up at code 15} 780 -305 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -260 0 1 {name=M2 model=sg13_lv_nmos w=40u l=0.13u ng=20 m=1 spiceprefix=X}
N 460 -290 460 -360 {lab=d_n}
N 1000 -260 500 -260 {lab=g_n}
N 460 -260 380 -260 {lab=vss}
C {lab_pin.sym} 380 -260 0 0 {name=l46 sig_type=std_logic lab=vss}
N 460 -230 460 -160 {lab=s_n}
T {colpitts divider} -240 -420 0 0 0.3 0.3 {}
T {C1P 387 fF, sets the
varactor's share of the tank} -245 -222 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -260 -260 0 0 {name=C1P model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
N -260 -290 -260 -360 {lab=d_p}
N -260 -230 -260 -160 {lab=s_p}
T {C1N 387 fF, sets the
varactor's share of the tank} 245 -222 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 -260 0 1 {name=C1N model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
N 260 -290 260 -360 {lab=d_n}
N 260 -230 260 -160 {lab=s_n}
N -1000 -160 -460 -160 {lab=s_p}
N -460 -160 -340 -160 {lab=s_p}
N -340 -160 -260 -160 {lab=s_p}
N -260 -160 -130 -160 {lab=s_p}
N 1000 -160 460 -160 {lab=s_n}
N 460 -160 340 -160 {lab=s_n}
N 340 -160 260 -160 {lab=s_n}
N 260 -160 130 -160 {lab=s_n}
T {C2P 276 fF, small beside C1, so the varactor
holds more of the source node and each band tunes wider} -300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -130 -130 0 0 {name=C2P model=cap_cmim w=13.5u l=13.5u m=1 spiceprefix=X}
N -130 -100 -130 -80 {lab=cf}
T {C2N 276 fF, small beside C1, so the varactor
holds more of the source node and each band tunes wider} 300 -60 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 130 -130 0 1 {name=C2N model=cap_cmim w=13.5u l=13.5u m=1 spiceprefix=X}
N 130 -100 130 -80 {lab=cf}
N -130 -80 -60 -80 {lab=cf}
N -60 -80 0 -80 {lab=cf}
N 0 -80 130 -80 {lab=cf}
C {lab_wire.sym} -60 -80 0 0 {name=l47 sig_type=std_logic lab=cf}
C {sg13g2_pr/rhigh.sym} 0 -50 0 0 {name=RCF model=rhigh w=0.5u l=40u b=0 m=1 body=vss spiceprefix=X}
T {RCF 120 kohm DC path of the floating C2 node} 10 40 0 0 0.2 0.2 {}
N 0 -20 0 100 {lab=vss}
N -1000 100 0 100 {lab=vss}
T {source varactors} -1000 -110 0 0 0.3 0.3 {}
T {V1 inversion varactor, 20 units of 6 um by 0.3 um.
The short channel keeps Q near 20 at 10 GHz, where a
1 um channel gave about 1 in the kit's RF model.} -780 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -40 0 0 {name=V1[19:0] model=sg13_lv_nmos w=6u l=0.3u ng=2 m=1 spiceprefix=X}
N -460 -70 -460 -160 {lab=s_p}
N -460 -10 -460 20 {lab=s_p}
N -460 20 -340 20 {lab=s_p}
N -340 20 -340 -160 {lab=s_p}
N -460 -40 -390 -40 {lab=vss}
C {lab_pin.sym} -390 -40 0 1 {name=l48 sig_type=std_logic lab=vss}
N -1000 -40 -500 -40 {lab=vctrl_int}
T {V2 inversion varactor, 20 units of 6 um by 0.3 um,
as V1} 780 -20 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -40 0 1 {name=V2[19:0] model=sg13_lv_nmos w=6u l=0.3u ng=2 m=1 spiceprefix=X}
N 460 -70 460 -160 {lab=s_n}
N 460 -10 460 20 {lab=s_n}
N 460 20 340 20 {lab=s_n}
N 340 20 340 -160 {lab=s_n}
N 460 -40 390 -40 {lab=vss}
C {lab_pin.sym} 390 -40 0 0 {name=l49 sig_type=std_logic lab=vss}
N 500 -40 560 -40 {lab=vctrl_int}
C {lab_pin.sym} 560 -40 0 1 {name=l50 sig_type=std_logic lab=vctrl_int}
