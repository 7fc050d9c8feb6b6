v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vctrl_hold  (typed out by tools/typeset_schematic.py from leaf/vctrl_hold.spice)} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} -300 -200 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p1 lab=vss}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=en}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=hold}
C {iopin.sym} -300 -120 0 0 {name=p4 lab=vctrl}
C {iopin.sym} -300 -100 0 0 {name=p5 lab=vctrl_int}
T {enable and hold inverters} -80 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {lab_pin.sym} 20 -30 0 1 {name=l0_15 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l0_16 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l0_17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l0_18 sig_type=std_logic lab=vss}
T {drives three small gates} 60 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MI2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20 190 0 1 {name=l1_21 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 160 0 0 {name=l1_22 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 130 0 1 {name=l1_23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 160 0 1 {name=l1_24 sig_type=std_logic lab=vdd}
T {twice the nmos for mobility} 60 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MI3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {lab_pin.sym} 20 290 0 1 {name=l2_27 sig_type=std_logic lab=holdb}
C {lab_pin.sym} -20 320 0 0 {name=l2_28 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 350 0 1 {name=l2_29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l2_30 sig_type=std_logic lab=vss}
T {drives two switch gates} 60 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MI4 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20 510 0 1 {name=l3_33 sig_type=std_logic lab=holdb}
C {lab_pin.sym} -20 480 0 0 {name=l3_34 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 450 0 1 {name=l3_35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l3_36 sig_type=std_logic lab=vdd}
T {twice the nmos for mobility} 60 460 0 0 0.18 0.18 {}
T {top mirror} -80 570 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MP1 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u"}
C {lab_pin.sym} 20 670 0 1 {name=l4_40 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 640 0 0 {name=l4_41 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 610 0 1 {name=l4_42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=l4_43 sig_type=std_logic lab=vdd}
T {diode, three times the forcing current} 60 620 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP2 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u"}
C {lab_pin.sym} 20 830 0 1 {name=l5_46 sig_type=std_logic lab=na}
C {lab_pin.sym} -20 800 0 0 {name=l5_47 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 770 0 1 {name=l5_48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l5_49 sig_type=std_logic lab=vdd}
T {feeds the single emitter} 60 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MP3 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u"}
C {lab_pin.sym} 20 990 0 1 {name=l6_52 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 960 0 0 {name=l6_53 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 930 0 1 {name=l6_54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=l6_55 sig_type=std_logic lab=vdd}
T {feeds the eightfold emitter} 60 940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MP4 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u"}
C {lab_pin.sym} 20 1150 0 1 {name=l7_58 sig_type=std_logic lab=vref}
C {lab_pin.sym} -20 1120 0 0 {name=l7_59 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 1090 0 1 {name=l7_60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1120 0 1 {name=l7_61 sig_type=std_logic lab=vdd}
T {ptat current into the output divider} 60 1100 0 0 0.18 0.18 {}
T {folded forcing pair} -80 1210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MF1 model=sg13_lv_pmos spiceprefix=X w=24u l=2u ng=2 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=24u l=2u ng=2 m=1 as=8.16p ad=4.56p ps=49.36u pd=24.76u"}
C {lab_pin.sym} 20 1310 0 1 {name=l8_65 sig_type=std_logic lab=nh}
C {lab_pin.sym} -20 1280 0 0 {name=l8_66 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 1250 0 1 {name=l8_67 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 1280 0 1 {name=l8_68 sig_type=std_logic lab=na}
T {forcing device, weak inversion for a low source-gate drop} 60 1260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MF2 model=sg13_lv_pmos spiceprefix=X w=24u l=2u ng=2 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=24u l=2u ng=2 m=1 as=8.16p ad=4.56p ps=49.36u pd=24.76u"}
C {lab_pin.sym} 20 1470 0 1 {name=l9_71 sig_type=std_logic lab=ng}
C {lab_pin.sym} -20 1440 0 0 {name=l9_72 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 1410 0 1 {name=l9_73 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 1440 0 1 {name=l9_74 sig_type=std_logic lab=nb}
T {forcing diode, matched to XMF1} 60 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MN1 model=sg13_lv_nmos spiceprefix=X w=16u l=8u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=16u l=8u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u"}
C {lab_pin.sym} 540 -30 0 1 {name=l10_77 sig_type=std_logic lab=nh}
C {lab_pin.sym} 500 0 0 0 {name=l10_78 sig_type=std_logic lab=nh}
C {lab_pin.sym} 540 30 0 1 {name=l10_79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l10_80 sig_type=std_logic lab=vss}
T {forcing current diode, long against channel-length modulation} 580 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 160 0 0 {name=MN2 model=sg13_lv_nmos spiceprefix=X w=16u l=8u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=16u l=8u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u"}
C {lab_pin.sym} 540 130 0 1 {name=l11_83 sig_type=std_logic lab=ng}
C {lab_pin.sym} 500 160 0 0 {name=l11_84 sig_type=std_logic lab=nh}
C {lab_pin.sym} 540 190 0 1 {name=l11_85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 160 0 1 {name=l11_86 sig_type=std_logic lab=vss}
T {copies XMN1 into the forcing diode} 580 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=MN3 model=sg13_lv_nmos spiceprefix=X w=48u l=8u ng=3 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=48u l=8u ng=3 m=1 as=11.52p ad=11.52p ps=65.44u pd=65.44u"}
C {lab_pin.sym} 540 290 0 1 {name=l12_89 sig_type=std_logic lab=pg}
C {lab_pin.sym} 500 320 0 0 {name=l12_90 sig_type=std_logic lab=nh}
C {lab_pin.sym} 540 350 0 1 {name=l12_91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 320 0 1 {name=l12_92 sig_type=std_logic lab=vss}
T {three units, sets the top current} 580 300 0 0 0.18 0.18 {}
T {bipolar pair} 440 410 0 0 0.3 0.3 {}
C {sg13g2_pr/pnpMPA.sym} 520 480 0 0 {name=Q1 model=pnpMPA spiceprefix=X m=1
format="@spiceprefix@name @pinlist pnpMPA a=25p p=20u m=1"}
C {lab_pin.sym} 540 510 0 1 {name=l13_96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 480 0 0 {name=l13_97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 450 0 1 {name=l13_98 sig_type=std_logic lab=na}
T {unit emitter, 5 um square} 580 460 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 520 640 0 0 {name=R1 model=rppd spiceprefix=X w=0.5u l=36u m=1
format="@spiceprefix@name @pinlist vss rppd w=0.5u l=36u m=1 b=0"}
C {lab_pin.sym} 520 610 0 0 {name=l14_101 sig_type=std_logic lab=nb}
C {lab_pin.sym} 520 670 0 0 {name=l14_102 sig_type=std_logic lab=ne}
T {18.9 kohm, sets the ptat current} 580 620 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 520 800 0 0 {name=Q2 model=pnpMPA spiceprefix=X m=1
format="@spiceprefix@name @pinlist pnpMPA a=25p p=20u m=1"}
C {lab_pin.sym} 540 830 0 1 {name=l15_105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 800 0 0 {name=l15_106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 770 0 1 {name=l15_107 sig_type=std_logic lab=ne}
T {eightfold emitter, unit 1 of 8} 580 780 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 520 960 0 0 {name=Q3 model=pnpMPA spiceprefix=X m=1
format="@spiceprefix@name @pinlist pnpMPA a=25p p=20u m=1"}
C {lab_pin.sym} 540 990 0 1 {name=l16_110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 960 0 0 {name=l16_111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 930 0 1 {name=l16_112 sig_type=std_logic lab=ne}
T {eightfold emitter, unit 2 of 8} 580 940 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 520 1120 0 0 {name=Q4 model=pnpMPA spiceprefix=X m=1
format="@spiceprefix@name @pinlist pnpMPA a=25p p=20u m=1"}
C {lab_pin.sym} 540 1150 0 1 {name=l17_115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1120 0 0 {name=l17_116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1090 0 1 {name=l17_117 sig_type=std_logic lab=ne}
T {eightfold emitter, unit 3 of 8} 580 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 520 1280 0 0 {name=Q5 model=pnpMPA spiceprefix=X m=1
format="@spiceprefix@name @pinlist pnpMPA a=25p p=20u m=1"}
C {lab_pin.sym} 540 1310 0 1 {name=l18_120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1280 0 0 {name=l18_121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1250 0 1 {name=l18_122 sig_type=std_logic lab=ne}
T {eightfold emitter, unit 4 of 8} 580 1260 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 520 1440 0 0 {name=Q6 model=pnpMPA spiceprefix=X m=1
format="@spiceprefix@name @pinlist pnpMPA a=25p p=20u m=1"}
C {lab_pin.sym} 540 1470 0 1 {name=l19_125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1440 0 0 {name=l19_126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1410 0 1 {name=l19_127 sig_type=std_logic lab=ne}
T {eightfold emitter, unit 5 of 8} 580 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 1040 0 0 0 {name=Q7 model=pnpMPA spiceprefix=X m=1
format="@spiceprefix@name @pinlist pnpMPA a=25p p=20u m=1"}
C {lab_pin.sym} 1060 30 0 1 {name=l20_130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l20_131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -30 0 1 {name=l20_132 sig_type=std_logic lab=ne}
T {eightfold emitter, unit 6 of 8} 1100 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 1040 160 0 0 {name=Q8 model=pnpMPA spiceprefix=X m=1
format="@spiceprefix@name @pinlist pnpMPA a=25p p=20u m=1"}
C {lab_pin.sym} 1060 190 0 1 {name=l21_135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 160 0 0 {name=l21_136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 130 0 1 {name=l21_137 sig_type=std_logic lab=ne}
T {eightfold emitter, unit 7 of 8} 1100 140 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 1040 320 0 0 {name=Q9 model=pnpMPA spiceprefix=X m=1
format="@spiceprefix@name @pinlist pnpMPA a=25p p=20u m=1"}
C {lab_pin.sym} 1060 350 0 1 {name=l22_140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 320 0 0 {name=l22_141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 290 0 1 {name=l22_142 sig_type=std_logic lab=ne}
T {eightfold emitter, unit 8 of 8} 1100 300 0 0 0.18 0.18 {}
T {output divider} 960 410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 480 0 0 {name=MP5 model=sg13_lv_pmos spiceprefix=X w=8u l=2u ng=2 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u"}
C {lab_pin.sym} 1060 510 0 1 {name=l23_146 sig_type=std_logic lab=ne3}
C {lab_pin.sym} 1020 480 0 0 {name=l23_147 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1060 450 0 1 {name=l23_148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 480 0 1 {name=l23_149 sig_type=std_logic lab=vdd}
T {biases the output emitter} 1100 460 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 1040 640 0 0 {name=Q11 model=pnpMPA spiceprefix=X m=1
format="@spiceprefix@name @pinlist pnpMPA a=25p p=20u m=1"}
C {lab_pin.sym} 1060 670 0 1 {name=l24_152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 640 0 0 {name=l24_153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 610 0 1 {name=l24_154 sig_type=std_logic lab=ne3}
T {output emitter, the divider takes about half its voltage} 1100 620 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1040 800 0 0 {name=R2 model=rppd spiceprefix=X w=0.5u l=230u m=1
format="@spiceprefix@name @pinlist vss rppd w=0.5u l=230u m=1 b=0"}
C {lab_pin.sym} 1040 770 0 0 {name=l25_157 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1040 830 0 0 {name=l25_158 sig_type=std_logic lab=ne3}
T {divider from the emitter} 1100 780 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1040 960 0 0 {name=R3 model=rppd spiceprefix=X w=0.5u l=218u m=1
format="@spiceprefix@name @pinlist vss rppd w=0.5u l=218u m=1 b=0"}
C {lab_pin.sym} 1040 930 0 0 {name=l26_161 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1040 990 0 0 {name=l26_162 sig_type=std_logic lab=vss}
T {divider to vss, sets 0.6 V} 1100 940 0 0 0.18 0.18 {}
T {start-up} 960 1050 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1120 0 0 {name=MS1 model=sg13_lv_nmos spiceprefix=X w=0.15u l=10u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=0.15u l=10u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {lab_pin.sym} 1060 1090 0 1 {name=l27_166 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1020 1120 0 0 {name=l27_167 sig_type=std_logic lab=en}
C {lab_pin.sym} 1060 1150 0 1 {name=l27_168 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1120 0 1 {name=l27_169 sig_type=std_logic lab=vss}
T {weak pull-down, well under 1 uA} 1100 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1280 0 0 {name=MS2 model=sg13_lv_pmos spiceprefix=X w=16u l=2u ng=4 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=16u l=2u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u"}
C {lab_pin.sym} 1060 1310 0 1 {name=l28_172 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1020 1280 0 0 {name=l28_173 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1060 1250 0 1 {name=l28_174 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1280 0 1 {name=l28_175 sig_type=std_logic lab=vdd}
T {sense, two units, outruns XMS1 once current flows} 1100 1260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1440 0 0 {name=MS3 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1060 1470 0 1 {name=l29_178 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1020 1440 0 0 {name=l29_179 sig_type=std_logic lab=en}
C {lab_pin.sym} 1060 1410 0 1 {name=l29_180 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1440 0 1 {name=l29_181 sig_type=std_logic lab=vdd}
T {kick off while disabled} 1100 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MS4 model=sg13_lv_pmos spiceprefix=X w=0.15u l=1u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=0.15u l=1u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {lab_pin.sym} 1580 30 0 1 {name=l30_184 sig_type=std_logic lab=nh}
C {lab_pin.sym} 1540 0 0 0 {name=l30_185 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1580 -30 0 1 {name=l30_186 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 0 0 1 {name=l30_187 sig_type=std_logic lab=vdd}
T {kick, small current into the forcing diode} 1620 -20 0 0 0.18 0.18 {}
T {enable pulls} 1480 90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 160 0 0 {name=ME1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1580 190 0 1 {name=l31_191 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1540 160 0 0 {name=l31_192 sig_type=std_logic lab=en}
C {lab_pin.sym} 1580 130 0 1 {name=l31_193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 160 0 1 {name=l31_194 sig_type=std_logic lab=vdd}
T {mirror gate to vdd} 1620 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 320 0 0 {name=ME2 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1580 290 0 1 {name=l32_197 sig_type=std_logic lab=nh}
C {lab_pin.sym} 1540 320 0 0 {name=l32_198 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1580 350 0 1 {name=l32_199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 320 0 1 {name=l32_200 sig_type=std_logic lab=vss}
T {forcing diode to vss} 1620 300 0 0 0.18 0.18 {}
T {hold switches} 1480 410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 480 0 0 {name=MT1 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1580 450 0 1 {name=l33_204 sig_type=std_logic lab=vctrl_int}
C {lab_pin.sym} 1540 480 0 0 {name=l33_205 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1580 510 0 1 {name=l33_206 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1580 480 0 1 {name=l33_207 sig_type=std_logic lab=vss}
T {pin switch, passes 0.3 V} 1620 460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 640 0 0 {name=MT2 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u"}
C {lab_pin.sym} 1580 670 0 1 {name=l34_210 sig_type=std_logic lab=vctrl_int}
C {lab_pin.sym} 1540 640 0 0 {name=l34_211 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1580 610 0 1 {name=l34_212 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1580 640 0 1 {name=l34_213 sig_type=std_logic lab=vdd}
T {pin switch, passes 0.9 V} 1620 620 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 800 0 0 {name=MT3 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1580 770 0 1 {name=l35_216 sig_type=std_logic lab=vctrl_int}
C {lab_pin.sym} 1540 800 0 0 {name=l35_217 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1580 830 0 1 {name=l35_218 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1580 800 0 1 {name=l35_219 sig_type=std_logic lab=vss}
T {reference switch} 1620 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 960 0 0 {name=MT4 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u"}
C {lab_pin.sym} 1580 990 0 1 {name=l36_222 sig_type=std_logic lab=vctrl_int}
C {lab_pin.sym} 1540 960 0 0 {name=l36_223 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1580 930 0 1 {name=l36_224 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1580 960 0 1 {name=l36_225 sig_type=std_logic lab=vdd}
T {reference switch} 1620 940 0 0 0.18 0.18 {}
