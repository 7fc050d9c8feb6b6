v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_buffer  (typed out by tools/typeset_schematic.py from leaf/cml_buffer.spice)} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} -300 -200 0 0 {name=p0 lab=in_p}
C {iopin.sym} -300 -180 0 0 {name=p1 lab=in_n}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=out_p}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=out_n}
C {iopin.sym} -300 -120 0 0 {name=p4 lab=lo_p}
C {iopin.sym} -300 -100 0 0 {name=p5 lab=lo_n}
C {iopin.sym} -300 -80 0 0 {name=p6 lab=ibias}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -40 0 0 {name=p8 lab=vss}
T {bias diode} -80 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MD model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1"}
C {lab_pin.sym} 20 -30 0 1 {name=l0_18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l0_19 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l0_20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l0_21 sig_type=std_logic lab=vss}
T {20 uA reference at 40 uA/um, the density of both pairs} 60 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 0 160 0 0 {name=RB1 model=rhigh spiceprefix=X w=0.5u l=2u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=2u m=1 b=0"}
C {lab_pin.sym} 0 130 0 0 {name=l1_24 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 190 0 0 {name=l1_25 sig_type=std_logic lab=gate_p}
T {6.8 kohm gate bias, 3 ns settling with the coupling cap} 60 140 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 0 320 0 0 {name=RB2 model=rhigh spiceprefix=X w=0.5u l=2u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=2u m=1 b=0"}
C {lab_pin.sym} 0 290 0 0 {name=l2_28 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 350 0 0 {name=l2_29 sig_type=std_logic lab=gate_n}
T {6.8 kohm gate bias, 3 ns settling with the coupling cap} 60 300 0 0 0.18 0.18 {}
T {input coupling} -80 410 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=C1 model=cap_cmim spiceprefix=X w=16u l=16u m=1
format="@spiceprefix@name @pinlist cap_cmim w=16u l=16u m=1"}
C {lab_pin.sym} 0 450 0 0 {name=l3_33 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 0 510 0 0 {name=l3_34 sig_type=std_logic lab=gate_p}
T {380 fF, about five times the gate load} 60 460 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 640 0 0 {name=C2 model=cap_cmim spiceprefix=X w=16u l=16u m=1
format="@spiceprefix@name @pinlist cap_cmim w=16u l=16u m=1"}
C {lab_pin.sym} 0 610 0 0 {name=l4_37 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 0 670 0 0 {name=l4_38 sig_type=std_logic lab=gate_n}
T {380 fF, about five times the gate load} 60 620 0 0 0.18 0.18 {}
T {divider pair} -80 730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=24u l=0.13u ng=10 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=24u l=0.13u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u m=1"}
C {lab_pin.sym} 20 770 0 1 {name=l5_42 sig_type=std_logic lab=out_n}
C {lab_pin.sym} -20 800 0 0 {name=l5_43 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 20 830 0 1 {name=l5_44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l5_45 sig_type=std_logic lab=vss}
T {1.4 mA running, 48 diode copies, drives two 8u latch clocks} 60 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=24u l=0.13u ng=10 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=24u l=0.13u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u m=1"}
C {lab_pin.sym} 20 930 0 1 {name=l6_48 sig_type=std_logic lab=out_p}
C {lab_pin.sym} -20 960 0 0 {name=l6_49 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 20 990 0 1 {name=l6_50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l6_51 sig_type=std_logic lab=vss}
T {1.4 mA running, 48 diode copies, drives two 8u latch clocks} 60 940 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 1120 0 0 {name=R1 model=rppd spiceprefix=X w=2u l=1.65u m=1
format="@spiceprefix@name @pinlist vss rppd w=2u l=1.65u m=1 b=0"}
C {lab_pin.sym} 0 1090 0 0 {name=l7_54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1150 0 0 {name=l7_55 sig_type=std_logic lab=out_n}
T {248 ohm, sets the corner with 75 fF of clock load} 60 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 1280 0 0 {name=R2 model=rppd spiceprefix=X w=2u l=1.65u m=1
format="@spiceprefix@name @pinlist vss rppd w=2u l=1.65u m=1 b=0"}
C {lab_pin.sym} 0 1250 0 0 {name=l8_58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1310 0 0 {name=l8_59 sig_type=std_logic lab=out_p}
T {248 ohm, sets the corner with 75 fF of clock load} 60 1260 0 0 0.18 0.18 {}
T {mixer pair} -80 1370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=3 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=8u l=0.13u ng=3 as=1.92p ad=1.92p ps=12.11u pd=12.11u m=1"}
C {lab_pin.sym} 20 1410 0 1 {name=l9_63 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} -20 1440 0 0 {name=l9_64 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 20 1470 0 1 {name=l9_65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1440 0 1 {name=l9_66 sig_type=std_logic lab=vss}
T {0.4 mA running, 16 diode copies} 60 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M4 model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=3 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=8u l=0.13u ng=3 as=1.92p ad=1.92p ps=12.11u pd=12.11u m=1"}
C {lab_pin.sym} 540 -30 0 1 {name=l10_69 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 500 0 0 0 {name=l10_70 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 540 30 0 1 {name=l10_71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l10_72 sig_type=std_logic lab=vss}
T {0.4 mA running, 16 diode copies} 580 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 520 160 0 0 {name=R3 model=rppd spiceprefix=X w=2u l=2.4u m=1
format="@spiceprefix@name @pinlist vss rppd w=2u l=2.4u m=1 b=0"}
C {lab_pin.sym} 520 130 0 0 {name=l11_75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 190 0 0 {name=l11_76 sig_type=std_logic lab=lo_n}
T {345 ohm, 0.12 V drop at the mixer pair current} 580 140 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 520 320 0 0 {name=R4 model=rppd spiceprefix=X w=2u l=2.4u m=1
format="@spiceprefix@name @pinlist vss rppd w=2u l=2.4u m=1 b=0"}
C {lab_pin.sym} 520 290 0 0 {name=l12_79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 350 0 0 {name=l12_80 sig_type=std_logic lab=lo_p}
T {345 ohm, 0.12 V drop at the mixer pair current} 580 300 0 0 0.18 0.18 {}
T {wire loads} 440 410 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 520 480 0 0 {name=CW_in_p model=cparasitic spiceprefix=X C=8f
format="@spiceprefix@name @pinlist cparasitic C=8f"}
C {lab_pin.sym} 520 450 0 0 {name=l13_84 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 520 510 0 0 {name=l13_85 sig_type=std_logic lab=vss}
T {transformer lead} 580 460 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 520 640 0 0 {name=CW_in_n model=cparasitic spiceprefix=X C=8f
format="@spiceprefix@name @pinlist cparasitic C=8f"}
C {lab_pin.sym} 520 610 0 0 {name=l14_88 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 520 670 0 0 {name=l14_89 sig_type=std_logic lab=vss}
T {transformer lead} 580 620 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 520 800 0 0 {name=CW_gate_p model=cparasitic spiceprefix=X C=4f
format="@spiceprefix@name @pinlist cparasitic C=4f"}
C {lab_pin.sym} 520 770 0 0 {name=l15_92 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 520 830 0 0 {name=l15_93 sig_type=std_logic lab=vss}
T {gate bus} 580 780 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 520 960 0 0 {name=CW_gate_n model=cparasitic spiceprefix=X C=4f
format="@spiceprefix@name @pinlist cparasitic C=4f"}
C {lab_pin.sym} 520 930 0 0 {name=l16_96 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 520 990 0 0 {name=l16_97 sig_type=std_logic lab=vss}
T {gate bus} 580 940 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 520 1120 0 0 {name=CW_out_p model=cparasitic spiceprefix=X C=10f
format="@spiceprefix@name @pinlist cparasitic C=10f"}
C {lab_pin.sym} 520 1090 0 0 {name=l17_100 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 520 1150 0 0 {name=l17_101 sig_type=std_logic lab=vss}
T {route to the divider} 580 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 520 1280 0 0 {name=CW_out_n model=cparasitic spiceprefix=X C=10f
format="@spiceprefix@name @pinlist cparasitic C=10f"}
C {lab_pin.sym} 520 1250 0 0 {name=l18_104 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 520 1310 0 0 {name=l18_105 sig_type=std_logic lab=vss}
T {route to the divider} 580 1260 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 520 1440 0 0 {name=CW_lo_p model=cparasitic spiceprefix=X C=10f
format="@spiceprefix@name @pinlist cparasitic C=10f"}
C {lab_pin.sym} 520 1410 0 0 {name=l19_108 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 520 1470 0 0 {name=l19_109 sig_type=std_logic lab=vss}
T {route to the mixer pins} 580 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1040 0 0 0 {name=CW_lo_n model=cparasitic spiceprefix=X C=10f
format="@spiceprefix@name @pinlist cparasitic C=10f"}
C {lab_pin.sym} 1040 -30 0 0 {name=l20_112 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 1040 30 0 0 {name=l20_113 sig_type=std_logic lab=vss}
T {route to the mixer pins} 1100 -20 0 0 0.18 0.18 {}
