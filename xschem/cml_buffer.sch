v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
cml_buffer.sch  Tank buffer with divider and mixer outputs
------------------------------------------------------------------------------} 0 -840 0 0 0.4 0.4 {}
T {bias diode and gate bias} 120 -680 0 0 0.4 0.4 {}
T {input coupling} 500 -680 0 0 0.4 0.4 {}
T {divider pair} 940 -680 0 0 0.4 0.4 {}
T {mixer pair} 1440 -680 0 0 0.4 0.4 {}
T {MD: 20 uA reference at 40 uA/um,
the density of both pairs} 100 60 0 0 0.2 0.2 {}
T {RB1, RB2: 6.8 kohm gate bias, 3 ns
settling with the coupling
cap} 340 60 0 0 0.2 0.2 {}
T {C1, C2: 380 fF, about five times the
gate load} 560 60 0 0 0.2 0.2 {}
T {CW_in_p, CW_in_n, CW_gate_p, CW_gate_n: transformer lead} 820 60 0 0 0.2 0.2 {}
T {M1, M2: 1.4 mA running, 48 diode
copies, drives two 12u latch
clocks} 1000 60 0 0 0.2 0.2 {}
T {R1, R2: 248 ohm, sets the corner
with 75 fF of clock load} 1260 60 0 0 0.2 0.2 {}
T {M3, M4: 16 diode copies on RSM,
0.28 mA each at rest, 0.34 mA
at band 8} 1500 60 0 0 0.2 0.2 {}
T {R3, R4: 553 ohm, keep most of the
LO swing at the lower pair
current} 1740 60 0 0 0.2 0.2 {}
T {CW_out_p, CW_out_n: route to the divider} 1980 60 0 0 0.2 0.2 {}
T {CW_lo_p, CW_lo_n: route to the mixer pins} 2200 60 0 0 0.2 0.2 {}
T {RSM: 100 ohm common source of the
mixer pair, 56 mV at rest; the
rectified current lifts it, so the
pair draws 0.76 mA at 1.09 Vpp} 2440 60 0 0 0.2 0.2 {}

N 2000 -560 2080 -560 {}
N 2000 -520 2080 -520 {}
N 2000 -480 2080 -480 {}
N 2000 -440 2080 -440 {}
N 220 -130 220 -200 {}
N 180 -100 160 -100 {}
N 160 -100 160 -200 {}
N 220 -70 220 0 {}
N 220 -100 260 -100 {}
N 260 -100 260 0 {}
N 0 -200 160 -200 {}
N 160 -200 220 -200 {}
N 220 -200 360 -200 {}
N 360 -200 440 -200 {}
N 360 -240 360 -200 {}
N 360 -300 360 -340 {}
N 440 -240 440 -200 {}
N 440 -300 440 -340 {}
N 0 -400 520 -400 {}
N 520 -400 600 -400 {}
N 0 -460 660 -460 {}
N 660 -460 700 -460 {}
N 600 -340 600 -300 {}
N 700 -400 700 -300 {}
N 960 -200 920 -200 {}
N 1000 -170 1000 0 {}
N 1000 -200 1040 -200 {}
N 1040 -200 1040 0 {}
N 1000 -480 1000 -600 {}
N 1000 -420 1000 -300 {}
N 1000 -300 1000 -230 {}
N 1000 -300 1080 -300 {}
N 1200 -200 1160 -200 {}
N 1240 -170 1240 0 {}
N 1240 -200 1280 -200 {}
N 1280 -200 1280 0 {}
N 1240 -480 1240 -600 {}
N 1240 -420 1240 -300 {}
N 1240 -300 1240 -230 {}
N 1240 -300 1320 -300 {}
N 1460 -200 1420 -200 {}
N 1500 -170 1500 -130 {}
N 1500 -200 1540 -200 {}
N 1540 -200 1540 0 {}
N 1500 -480 1500 -600 {}
N 1500 -420 1500 -300 {}
N 1500 -300 1500 -230 {}
N 1500 -300 1580 -300 {}
N 1700 -200 1660 -200 {}
N 1740 -170 1740 -130 {}
N 1740 -200 1780 -200 {}
N 1780 -200 1780 0 {}
N 1740 -480 1740 -600 {}
N 1740 -420 1740 -300 {}
N 1740 -300 1740 -230 {}
N 1740 -300 1820 -300 {}
N 0 -600 1000 -600 {}
N 1000 -600 1240 -600 {}
N 1240 -600 1500 -600 {}
N 1500 -600 1740 -600 {}
N 1740 -600 1880 -600 {}
N 0 0 220 0 {}
N 220 0 260 0 {}
N 260 0 1000 0 {}
N 1000 0 1040 0 {}
N 1040 0 1240 0 {}
N 1240 0 1280 0 {}
N 1280 0 1500 0 {}
N 1500 0 1540 0 {}
N 1540 0 1740 0 {}
N 1740 0 1780 0 {}
N 1780 0 1880 0 {}
N 1880 0 1960 0 {}
N 1960 -90 1960 0 {}
N 1960 -150 1960 -180 {}

C {iopin.sym} 0 -400 0 1 {name=p1 lab=in_p}
C {iopin.sym} 0 -460 0 1 {name=p2 lab=in_n}
C {iopin.sym} 2080 -560 0 0 {name=p3 lab=out_p}
C {iopin.sym} 2080 -520 0 0 {name=p4 lab=out_n}
C {iopin.sym} 2080 -480 0 0 {name=p5 lab=lo_p}
C {iopin.sym} 2080 -440 0 0 {name=p6 lab=lo_n}
C {iopin.sym} 0 -200 0 1 {name=p7 lab=ibias}
C {iopin.sym} 0 -600 0 1 {name=p8 lab=vdd}
C {iopin.sym} 0 0 0 1 {name=p9 lab=vss}
C {lab_pin.sym} 2000 -560 0 0 {name=l1 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2000 -520 0 0 {name=l2 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 2000 -480 0 0 {name=l3 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 2000 -440 0 0 {name=l4 sig_type=std_logic lab=lo_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 360 -270 2 0 {name=RB1 model=rhigh w=0.5u l=2u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 360 -340 0 0 {name=l5 sig_type=std_logic lab=gate_p}
C {sg13g2_pr/rhigh.sym} 440 -270 2 0 {name=RB2 model=rhigh w=0.5u l=2u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 440 -340 0 0 {name=l6 sig_type=std_logic lab=gate_n}
C {sg13g2_pr/cap_cmim.sym} 600 -370 0 0 {name=C1 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -300 0 0 {name=l7 sig_type=std_logic lab=gate_p}
C {sg13g2_pr/cap_cmim.sym} 700 -430 0 0 {name=C2 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -300 0 0 {name=l8 sig_type=std_logic lab=gate_n}
C {sg13g2_pr/cap_cpara.sym} 520 -370 0 0 {name=CW_in_p model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 520 -340 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 660 -430 0 0 {name=CW_in_n model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 660 -400 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 -270 0 0 {name=CW_gate_p model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 600 -240 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 -270 0 0 {name=CW_gate_n model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 700 -240 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -200 0 0 {name=M1 l=0.13u w=24u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -200 0 0 {name=l13 sig_type=std_logic lab=gate_p}
C {sg13g2_pr/rppd.sym} 1000 -450 0 0 {name=R1 model=rppd w=2u l=1.65u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 1080 -300 0 1 {name=l14 sig_type=std_logic lab=out_n}
C {sg13g2_pr/cap_cpara.sym} 1080 -270 0 0 {name=CW_out_n model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1080 -240 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -200 0 0 {name=M2 l=0.13u w=24u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -200 0 0 {name=l16 sig_type=std_logic lab=gate_n}
C {sg13g2_pr/rppd.sym} 1240 -450 0 0 {name=R2 model=rppd w=2u l=1.65u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 1320 -300 0 1 {name=l17 sig_type=std_logic lab=out_p}
C {sg13g2_pr/cap_cpara.sym} 1320 -270 0 0 {name=CW_out_p model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1320 -240 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -200 0 0 {name=M3 l=0.13u w=8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -200 0 0 {name=l19 sig_type=std_logic lab=gate_p}
C {sg13g2_pr/rppd.sym} 1500 -450 0 0 {name=R3 model=rppd w=2u l=4u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 1580 -300 0 1 {name=l20 sig_type=std_logic lab=lo_n}
C {sg13g2_pr/cap_cpara.sym} 1580 -270 0 0 {name=CW_lo_n model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1580 -240 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -200 0 0 {name=M4 l=0.13u w=8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -200 0 0 {name=l22 sig_type=std_logic lab=gate_n}
C {sg13g2_pr/rppd.sym} 1740 -450 0 0 {name=R4 model=rppd w=2u l=4u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 1820 -300 0 1 {name=l23 sig_type=std_logic lab=lo_p}
C {sg13g2_pr/cap_cpara.sym} 1820 -270 0 0 {name=CW_lo_p model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1820 -240 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 -130 0 0 {name=l30 sig_type=std_logic lab=src_mix}
C {lab_pin.sym} 1740 -130 0 0 {name=l31 sig_type=std_logic lab=src_mix}
C {sg13g2_pr/rppd.sym} 1960 -120 0 0 {name=RSM model=rppd w=2u l=0.5u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 1960 -180 0 0 {name=l32 sig_type=std_logic lab=src_mix}
