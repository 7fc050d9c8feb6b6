v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_core  (typed out by tools/typeset_schematic.py from leaf/vco_core.spice)} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} -300 -200 0 0 {name=p0 lab=d_p}
C {iopin.sym} -300 -180 0 0 {name=p1 lab=d_n}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=g_p}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=g_n}
C {iopin.sym} -300 -120 0 0 {name=p4 lab=s_p}
C {iopin.sym} -300 -100 0 0 {name=p5 lab=s_n}
C {iopin.sym} -300 -80 0 0 {name=p6 lab=vctrl_int}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=b0}
C {iopin.sym} -300 -40 0 0 {name=p8 lab=b1}
C {iopin.sym} -300 -20 0 0 {name=p9 lab=b2}
C {iopin.sym} -300 0 0 0 {name=p10 lab=b3}
C {iopin.sym} -300 20 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p12 lab=vss}
T {core pair} -80 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=40u l=0.13u ng=20 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=40u l=0.13u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u m=1"}
C {lab_pin.sym} 20 -30 0 1 {name=l0_22 sig_type=std_logic lab=d_p}
C {lab_pin.sym} -20 0 0 0 {name=l0_23 sig_type=std_logic lab=g_p}
C {lab_pin.sym} 20 30 0 1 {name=l0_24 sig_type=std_logic lab=s_p}
C {lab_pin.sym} 20 0 0 1 {name=l0_25 sig_type=std_logic lab=vss}
T {1.2 mA at rest, gm for start-up at code 15} 60 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=40u l=0.13u ng=20 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=40u l=0.13u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u m=1"}
C {lab_pin.sym} 20 130 0 1 {name=l1_28 sig_type=std_logic lab=d_n}
C {lab_pin.sym} -20 160 0 0 {name=l1_29 sig_type=std_logic lab=g_n}
C {lab_pin.sym} 20 190 0 1 {name=l1_30 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 20 160 0 1 {name=l1_31 sig_type=std_logic lab=vss}
T {1.2 mA at rest, gm for start-up at code 15} 60 140 0 0 0.18 0.18 {}
T {colpitts divider} -80 250 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=C1P model=cap_cmim spiceprefix=X w=16u l=16u m=1
format="@spiceprefix@name @pinlist cap_cmim w=16u l=16u m=1"}
C {lab_pin.sym} 0 290 0 0 {name=l2_35 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 0 350 0 0 {name=l2_36 sig_type=std_logic lab=s_p}
T {387 fF, sets the varactor's share of the tank} 60 300 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=C1N model=cap_cmim spiceprefix=X w=16u l=16u m=1
format="@spiceprefix@name @pinlist cap_cmim w=16u l=16u m=1"}
C {lab_pin.sym} 0 450 0 0 {name=l3_39 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 0 510 0 0 {name=l3_40 sig_type=std_logic lab=s_n}
T {387 fF, sets the varactor's share of the tank} 60 460 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 640 0 0 {name=C2P model=cap_cmim spiceprefix=X w=11u l=11u m=1
format="@spiceprefix@name @pinlist cap_cmim w=11u l=11u m=1"}
C {lab_pin.sym} 0 610 0 0 {name=l4_43 sig_type=std_logic lab=s_p}
C {lab_pin.sym} 0 670 0 0 {name=l4_44 sig_type=std_logic lab=cf}
T {183 fF, keeps the source divider stable at low vctrl} 60 620 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C2N model=cap_cmim spiceprefix=X w=11u l=11u m=1
format="@spiceprefix@name @pinlist cap_cmim w=11u l=11u m=1"}
C {lab_pin.sym} 0 770 0 0 {name=l5_47 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 0 830 0 0 {name=l5_48 sig_type=std_logic lab=cf}
T {183 fF, keeps the source divider stable at low vctrl} 60 780 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 0 960 0 0 {name=RCF model=rhigh spiceprefix=X w=0.5u l=40u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=40u m=1 b=0"}
C {lab_pin.sym} 0 930 0 0 {name=l6_51 sig_type=std_logic lab=cf}
C {lab_pin.sym} 0 990 0 0 {name=l6_52 sig_type=std_logic lab=vss}
T {120 kohm DC path of the floating C2 node} 60 940 0 0 0.18 0.18 {}
T {source varactors} -80 1050 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=V1 model=sg13_lv_nmos spiceprefix=X w=21u l=1u ng=7 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=21u l=1u ng=7 as=4.44p ad=4.44p ps=26.96u pd=26.96u m=1"}
C {lab_pin.sym} 20 1090 0 1 {name=l7_56 sig_type=std_logic lab=s_p}
C {lab_pin.sym} -20 1120 0 0 {name=l7_57 sig_type=std_logic lab=vctrl_int}
C {lab_pin.sym} 20 1150 0 1 {name=l7_58 sig_type=std_logic lab=s_p}
C {lab_pin.sym} 20 1120 0 1 {name=l7_59 sig_type=std_logic lab=vss}
T {inversion varactor, L = 1 um puts its step near the 0.6 V hold} 60 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=V2 model=sg13_lv_nmos spiceprefix=X w=21u l=1u ng=7 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=21u l=1u ng=7 as=4.44p ad=4.44p ps=26.96u pd=26.96u m=1"}
C {lab_pin.sym} 20 1250 0 1 {name=l8_62 sig_type=std_logic lab=s_n}
C {lab_pin.sym} -20 1280 0 0 {name=l8_63 sig_type=std_logic lab=vctrl_int}
C {lab_pin.sym} 20 1310 0 1 {name=l8_64 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 20 1280 0 1 {name=l8_65 sig_type=std_logic lab=vss}
T {inversion varactor, L = 1 um puts its step near the 0.6 V hold} 60 1260 0 0 0.18 0.18 {}
T {band bit 0} -80 1370 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1440 0 0 {name=CB0P0 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 0 1410 0 0 {name=l9_69 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 0 1470 0 0 {name=l9_70 sig_type=std_logic lab=x0_p}
T {11 fF unit, about 1% band step} 60 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CB0N0 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 520 -30 0 0 {name=l10_73 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 520 30 0 0 {name=l10_74 sig_type=std_logic lab=x0_n}
T {11 fF unit, about 1% band step} 580 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 160 0 0 {name=S0 model=sg13_lv_nmos spiceprefix=X w=5.5u l=0.13u ng=2 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=5.5u l=0.13u ng=2 as=1.87p ad=1.045p ps=12.36u pd=6.26u m=1"}
C {lab_pin.sym} 540 130 0 1 {name=l11_77 sig_type=std_logic lab=x0_p}
C {lab_pin.sym} 500 160 0 0 {name=l11_78 sig_type=std_logic lab=b0}
C {lab_pin.sym} 540 190 0 1 {name=l11_79 sig_type=std_logic lab=x0_n}
C {lab_pin.sym} 540 160 0 1 {name=l11_80 sig_type=std_logic lab=vss}
T {120 ohm on, Q about 30 with its 1 unit pair} 580 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=SN0 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1"}
C {lab_pin.sym} 540 290 0 1 {name=l12_83 sig_type=std_logic lab=lift0}
C {lab_pin.sym} 500 320 0 0 {name=l12_84 sig_type=std_logic lab=b0}
C {lab_pin.sym} 540 350 0 1 {name=l12_85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 320 0 1 {name=l12_86 sig_type=std_logic lab=vss}
T {lift driver, pulls the bank nodes to vss when closed} 580 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 480 0 0 {name=SP0 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1"}
C {lab_pin.sym} 540 510 0 1 {name=l13_89 sig_type=std_logic lab=lift0}
C {lab_pin.sym} 500 480 0 0 {name=l13_90 sig_type=std_logic lab=b0}
C {lab_pin.sym} 540 450 0 1 {name=l13_91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 480 0 1 {name=l13_92 sig_type=std_logic lab=vdd}
T {lift driver, raises the bank nodes when open} 580 460 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 520 640 0 0 {name=RU0P model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 520 610 0 0 {name=l14_95 sig_type=std_logic lab=x0_p}
C {lab_pin.sym} 520 670 0 0 {name=l14_96 sig_type=std_logic lab=lift0}
T {60 kohm, half of vdd on the open switch nodes} 580 620 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 520 800 0 0 {name=RD0P model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 520 770 0 0 {name=l15_99 sig_type=std_logic lab=x0_p}
C {lab_pin.sym} 520 830 0 0 {name=l15_100 sig_type=std_logic lab=vss}
T {60 kohm, half of vdd on the open switch nodes} 580 780 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 520 960 0 0 {name=RU0N model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 520 930 0 0 {name=l16_103 sig_type=std_logic lab=x0_n}
C {lab_pin.sym} 520 990 0 0 {name=l16_104 sig_type=std_logic lab=lift0}
T {60 kohm, half of vdd on the open switch nodes} 580 940 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 520 1120 0 0 {name=RD0N model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 520 1090 0 0 {name=l17_107 sig_type=std_logic lab=x0_n}
C {lab_pin.sym} 520 1150 0 0 {name=l17_108 sig_type=std_logic lab=vss}
T {60 kohm, half of vdd on the open switch nodes} 580 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 520 1280 0 0 {name=CWX0P model=cparasitic spiceprefix=X C=0.5f
format="@spiceprefix@name @pinlist cparasitic C=0.5f"}
C {lab_pin.sym} 520 1250 0 0 {name=l18_111 sig_type=std_logic lab=x0_p}
C {lab_pin.sym} 520 1310 0 0 {name=l18_112 sig_type=std_logic lab=vss}
T {bank wiring, kept in proportion to the bit weight} 580 1260 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 520 1440 0 0 {name=CWX0N model=cparasitic spiceprefix=X C=0.5f
format="@spiceprefix@name @pinlist cparasitic C=0.5f"}
C {lab_pin.sym} 520 1410 0 0 {name=l19_115 sig_type=std_logic lab=x0_n}
C {lab_pin.sym} 520 1470 0 0 {name=l19_116 sig_type=std_logic lab=vss}
T {bank wiring, kept in proportion to the bit weight} 580 1420 0 0 0.18 0.18 {}
T {band bit 1} 960 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CB1P0 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 1040 -30 0 0 {name=l20_120 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 1040 30 0 0 {name=l20_121 sig_type=std_logic lab=x1_p}
T {11 fF unit, about 1% band step} 1100 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 160 0 0 {name=CB1P1 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 1040 130 0 0 {name=l21_124 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 1040 190 0 0 {name=l21_125 sig_type=std_logic lab=x1_p}
T {11 fF unit, about 1% band step} 1100 140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 320 0 0 {name=CB1N0 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 1040 290 0 0 {name=l22_128 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 1040 350 0 0 {name=l22_129 sig_type=std_logic lab=x1_n}
T {11 fF unit, about 1% band step} 1100 300 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 480 0 0 {name=CB1N1 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 1040 450 0 0 {name=l23_132 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 1040 510 0 0 {name=l23_133 sig_type=std_logic lab=x1_n}
T {11 fF unit, about 1% band step} 1100 460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 640 0 0 {name=S1 model=sg13_lv_nmos spiceprefix=X w=11u l=0.13u ng=4 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=11u l=0.13u ng=4 as=2.915p ad=2.09p ps=18.62u pd=12.52u m=1"}
C {lab_pin.sym} 1060 610 0 1 {name=l24_136 sig_type=std_logic lab=x1_p}
C {lab_pin.sym} 1020 640 0 0 {name=l24_137 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1060 670 0 1 {name=l24_138 sig_type=std_logic lab=x1_n}
C {lab_pin.sym} 1060 640 0 1 {name=l24_139 sig_type=std_logic lab=vss}
T {60 ohm on, Q about 30 with its 2 unit pairs} 1100 620 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=SN1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1"}
C {lab_pin.sym} 1060 770 0 1 {name=l25_142 sig_type=std_logic lab=lift1}
C {lab_pin.sym} 1020 800 0 0 {name=l25_143 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1060 830 0 1 {name=l25_144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 800 0 1 {name=l25_145 sig_type=std_logic lab=vss}
T {lift driver, pulls the bank nodes to vss when closed} 1100 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 960 0 0 {name=SP1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1"}
C {lab_pin.sym} 1060 990 0 1 {name=l26_148 sig_type=std_logic lab=lift1}
C {lab_pin.sym} 1020 960 0 0 {name=l26_149 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1060 930 0 1 {name=l26_150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 960 0 1 {name=l26_151 sig_type=std_logic lab=vdd}
T {lift driver, raises the bank nodes when open} 1100 940 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1040 1120 0 0 {name=RU1P model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 1040 1090 0 0 {name=l27_154 sig_type=std_logic lab=x1_p}
C {lab_pin.sym} 1040 1150 0 0 {name=l27_155 sig_type=std_logic lab=lift1}
T {60 kohm, half of vdd on the open switch nodes} 1100 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1040 1280 0 0 {name=RD1P model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 1040 1250 0 0 {name=l28_158 sig_type=std_logic lab=x1_p}
C {lab_pin.sym} 1040 1310 0 0 {name=l28_159 sig_type=std_logic lab=vss}
T {60 kohm, half of vdd on the open switch nodes} 1100 1260 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1040 1440 0 0 {name=RU1N model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 1040 1410 0 0 {name=l29_162 sig_type=std_logic lab=x1_n}
C {lab_pin.sym} 1040 1470 0 0 {name=l29_163 sig_type=std_logic lab=lift1}
T {60 kohm, half of vdd on the open switch nodes} 1100 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1560 0 0 0 {name=RD1N model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 1560 -30 0 0 {name=l30_166 sig_type=std_logic lab=x1_n}
C {lab_pin.sym} 1560 30 0 0 {name=l30_167 sig_type=std_logic lab=vss}
T {60 kohm, half of vdd on the open switch nodes} 1620 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1560 160 0 0 {name=CWX1P model=cparasitic spiceprefix=X C=1f
format="@spiceprefix@name @pinlist cparasitic C=1f"}
C {lab_pin.sym} 1560 130 0 0 {name=l31_170 sig_type=std_logic lab=x1_p}
C {lab_pin.sym} 1560 190 0 0 {name=l31_171 sig_type=std_logic lab=vss}
T {bank wiring, kept in proportion to the bit weight} 1620 140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1560 320 0 0 {name=CWX1N model=cparasitic spiceprefix=X C=1f
format="@spiceprefix@name @pinlist cparasitic C=1f"}
C {lab_pin.sym} 1560 290 0 0 {name=l32_174 sig_type=std_logic lab=x1_n}
C {lab_pin.sym} 1560 350 0 0 {name=l32_175 sig_type=std_logic lab=vss}
T {bank wiring, kept in proportion to the bit weight} 1620 300 0 0 0.18 0.18 {}
T {band bit 2} 1480 410 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1560 480 0 0 {name=CB2P0 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 1560 450 0 0 {name=l33_179 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 1560 510 0 0 {name=l33_180 sig_type=std_logic lab=x2_p}
T {11 fF unit, about 1% band step} 1620 460 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1560 640 0 0 {name=CB2P1 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 1560 610 0 0 {name=l34_183 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 1560 670 0 0 {name=l34_184 sig_type=std_logic lab=x2_p}
T {11 fF unit, about 1% band step} 1620 620 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1560 800 0 0 {name=CB2P2 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 1560 770 0 0 {name=l35_187 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 1560 830 0 0 {name=l35_188 sig_type=std_logic lab=x2_p}
T {11 fF unit, about 1% band step} 1620 780 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1560 960 0 0 {name=CB2P3 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 1560 930 0 0 {name=l36_191 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 1560 990 0 0 {name=l36_192 sig_type=std_logic lab=x2_p}
T {11 fF unit, about 1% band step} 1620 940 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1120 0 0 {name=CB2N0 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 1560 1090 0 0 {name=l37_195 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 1560 1150 0 0 {name=l37_196 sig_type=std_logic lab=x2_n}
T {11 fF unit, about 1% band step} 1620 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1280 0 0 {name=CB2N1 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 1560 1250 0 0 {name=l38_199 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 1560 1310 0 0 {name=l38_200 sig_type=std_logic lab=x2_n}
T {11 fF unit, about 1% band step} 1620 1260 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1440 0 0 {name=CB2N2 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 1560 1410 0 0 {name=l39_203 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 1560 1470 0 0 {name=l39_204 sig_type=std_logic lab=x2_n}
T {11 fF unit, about 1% band step} 1620 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2080 0 0 0 {name=CB2N3 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 2080 -30 0 0 {name=l40_207 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 2080 30 0 0 {name=l40_208 sig_type=std_logic lab=x2_n}
T {11 fF unit, about 1% band step} 2140 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 160 0 0 {name=S2 model=sg13_lv_nmos spiceprefix=X w=22u l=0.13u ng=8 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=22u l=0.13u ng=8 as=5.005p ad=4.18p ps=31.14u pd=25.04u m=1"}
C {lab_pin.sym} 2100 130 0 1 {name=l41_211 sig_type=std_logic lab=x2_p}
C {lab_pin.sym} 2060 160 0 0 {name=l41_212 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2100 190 0 1 {name=l41_213 sig_type=std_logic lab=x2_n}
C {lab_pin.sym} 2100 160 0 1 {name=l41_214 sig_type=std_logic lab=vss}
T {30 ohm on, Q about 30 with its 4 unit pairs} 2140 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 320 0 0 {name=SN2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1"}
C {lab_pin.sym} 2100 290 0 1 {name=l42_217 sig_type=std_logic lab=lift2}
C {lab_pin.sym} 2060 320 0 0 {name=l42_218 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2100 350 0 1 {name=l42_219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 320 0 1 {name=l42_220 sig_type=std_logic lab=vss}
T {lift driver, pulls the bank nodes to vss when closed} 2140 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 480 0 0 {name=SP2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1"}
C {lab_pin.sym} 2100 510 0 1 {name=l43_223 sig_type=std_logic lab=lift2}
C {lab_pin.sym} 2060 480 0 0 {name=l43_224 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2100 450 0 1 {name=l43_225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 480 0 1 {name=l43_226 sig_type=std_logic lab=vdd}
T {lift driver, raises the bank nodes when open} 2140 460 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 2080 640 0 0 {name=RU2P model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 2080 610 0 0 {name=l44_229 sig_type=std_logic lab=x2_p}
C {lab_pin.sym} 2080 670 0 0 {name=l44_230 sig_type=std_logic lab=lift2}
T {60 kohm, half of vdd on the open switch nodes} 2140 620 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 2080 800 0 0 {name=RD2P model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 2080 770 0 0 {name=l45_233 sig_type=std_logic lab=x2_p}
C {lab_pin.sym} 2080 830 0 0 {name=l45_234 sig_type=std_logic lab=vss}
T {60 kohm, half of vdd on the open switch nodes} 2140 780 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 2080 960 0 0 {name=RU2N model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 2080 930 0 0 {name=l46_237 sig_type=std_logic lab=x2_n}
C {lab_pin.sym} 2080 990 0 0 {name=l46_238 sig_type=std_logic lab=lift2}
T {60 kohm, half of vdd on the open switch nodes} 2140 940 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 2080 1120 0 0 {name=RD2N model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 2080 1090 0 0 {name=l47_241 sig_type=std_logic lab=x2_n}
C {lab_pin.sym} 2080 1150 0 0 {name=l47_242 sig_type=std_logic lab=vss}
T {60 kohm, half of vdd on the open switch nodes} 2140 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 2080 1280 0 0 {name=CWX2P model=cparasitic spiceprefix=X C=2f
format="@spiceprefix@name @pinlist cparasitic C=2f"}
C {lab_pin.sym} 2080 1250 0 0 {name=l48_245 sig_type=std_logic lab=x2_p}
C {lab_pin.sym} 2080 1310 0 0 {name=l48_246 sig_type=std_logic lab=vss}
T {bank wiring, kept in proportion to the bit weight} 2140 1260 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 2080 1440 0 0 {name=CWX2N model=cparasitic spiceprefix=X C=2f
format="@spiceprefix@name @pinlist cparasitic C=2f"}
C {lab_pin.sym} 2080 1410 0 0 {name=l49_249 sig_type=std_logic lab=x2_n}
C {lab_pin.sym} 2080 1470 0 0 {name=l49_250 sig_type=std_logic lab=vss}
T {bank wiring, kept in proportion to the bit weight} 2140 1420 0 0 0.18 0.18 {}
T {band bit 3} 2520 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2600 0 0 0 {name=CB3P0 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 2600 -30 0 0 {name=l50_254 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 2600 30 0 0 {name=l50_255 sig_type=std_logic lab=x3_p}
T {11 fF unit, about 1% band step} 2660 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2600 160 0 0 {name=CB3P1 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 2600 130 0 0 {name=l51_258 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 2600 190 0 0 {name=l51_259 sig_type=std_logic lab=x3_p}
T {11 fF unit, about 1% band step} 2660 140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2600 320 0 0 {name=CB3P2 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 2600 290 0 0 {name=l52_262 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 2600 350 0 0 {name=l52_263 sig_type=std_logic lab=x3_p}
T {11 fF unit, about 1% band step} 2660 300 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2600 480 0 0 {name=CB3P3 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 2600 450 0 0 {name=l53_266 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 2600 510 0 0 {name=l53_267 sig_type=std_logic lab=x3_p}
T {11 fF unit, about 1% band step} 2660 460 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2600 640 0 0 {name=CB3P4 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 2600 610 0 0 {name=l54_270 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 2600 670 0 0 {name=l54_271 sig_type=std_logic lab=x3_p}
T {11 fF unit, about 1% band step} 2660 620 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2600 800 0 0 {name=CB3P5 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 2600 770 0 0 {name=l55_274 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 2600 830 0 0 {name=l55_275 sig_type=std_logic lab=x3_p}
T {11 fF unit, about 1% band step} 2660 780 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2600 960 0 0 {name=CB3P6 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 2600 930 0 0 {name=l56_278 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 2600 990 0 0 {name=l56_279 sig_type=std_logic lab=x3_p}
T {11 fF unit, about 1% band step} 2660 940 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2600 1120 0 0 {name=CB3P7 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 2600 1090 0 0 {name=l57_282 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 2600 1150 0 0 {name=l57_283 sig_type=std_logic lab=x3_p}
T {11 fF unit, about 1% band step} 2660 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2600 1280 0 0 {name=CB3N0 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 2600 1250 0 0 {name=l58_286 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 2600 1310 0 0 {name=l58_287 sig_type=std_logic lab=x3_n}
T {11 fF unit, about 1% band step} 2660 1260 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2600 1440 0 0 {name=CB3N1 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 2600 1410 0 0 {name=l59_290 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 2600 1470 0 0 {name=l59_291 sig_type=std_logic lab=x3_n}
T {11 fF unit, about 1% band step} 2660 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3120 0 0 0 {name=CB3N2 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 3120 -30 0 0 {name=l60_294 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 3120 30 0 0 {name=l60_295 sig_type=std_logic lab=x3_n}
T {11 fF unit, about 1% band step} 3180 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3120 160 0 0 {name=CB3N3 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 3120 130 0 0 {name=l61_298 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 3120 190 0 0 {name=l61_299 sig_type=std_logic lab=x3_n}
T {11 fF unit, about 1% band step} 3180 140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3120 320 0 0 {name=CB3N4 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 3120 290 0 0 {name=l62_302 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 3120 350 0 0 {name=l62_303 sig_type=std_logic lab=x3_n}
T {11 fF unit, about 1% band step} 3180 300 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3120 480 0 0 {name=CB3N5 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 3120 450 0 0 {name=l63_306 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 3120 510 0 0 {name=l63_307 sig_type=std_logic lab=x3_n}
T {11 fF unit, about 1% band step} 3180 460 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3120 640 0 0 {name=CB3N6 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 3120 610 0 0 {name=l64_310 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 3120 670 0 0 {name=l64_311 sig_type=std_logic lab=x3_n}
T {11 fF unit, about 1% band step} 3180 620 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3120 800 0 0 {name=CB3N7 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 3120 770 0 0 {name=l65_314 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 3120 830 0 0 {name=l65_315 sig_type=std_logic lab=x3_n}
T {11 fF unit, about 1% band step} 3180 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 960 0 0 {name=S3 model=sg13_lv_nmos spiceprefix=X w=44u l=0.13u ng=16 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=44u l=0.13u ng=16 as=9.185p ad=8.36p ps=56.18u pd=50.08u m=1"}
C {lab_pin.sym} 3140 930 0 1 {name=l66_318 sig_type=std_logic lab=x3_p}
C {lab_pin.sym} 3100 960 0 0 {name=l66_319 sig_type=std_logic lab=b3}
C {lab_pin.sym} 3140 990 0 1 {name=l66_320 sig_type=std_logic lab=x3_n}
C {lab_pin.sym} 3140 960 0 1 {name=l66_321 sig_type=std_logic lab=vss}
T {15 ohm on, Q about 30 with its 8 unit pairs} 3180 940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 1120 0 0 {name=SN3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1"}
C {lab_pin.sym} 3140 1090 0 1 {name=l67_324 sig_type=std_logic lab=lift3}
C {lab_pin.sym} 3100 1120 0 0 {name=l67_325 sig_type=std_logic lab=b3}
C {lab_pin.sym} 3140 1150 0 1 {name=l67_326 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3140 1120 0 1 {name=l67_327 sig_type=std_logic lab=vss}
T {lift driver, pulls the bank nodes to vss when closed} 3180 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 1280 0 0 {name=SP3 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1"}
C {lab_pin.sym} 3140 1310 0 1 {name=l68_330 sig_type=std_logic lab=lift3}
C {lab_pin.sym} 3100 1280 0 0 {name=l68_331 sig_type=std_logic lab=b3}
C {lab_pin.sym} 3140 1250 0 1 {name=l68_332 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3140 1280 0 1 {name=l68_333 sig_type=std_logic lab=vdd}
T {lift driver, raises the bank nodes when open} 3180 1260 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 3120 1440 0 0 {name=RU3P model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 3120 1410 0 0 {name=l69_336 sig_type=std_logic lab=x3_p}
C {lab_pin.sym} 3120 1470 0 0 {name=l69_337 sig_type=std_logic lab=lift3}
T {60 kohm, half of vdd on the open switch nodes} 3180 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 3640 0 0 0 {name=RD3P model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 3640 -30 0 0 {name=l70_340 sig_type=std_logic lab=x3_p}
C {lab_pin.sym} 3640 30 0 0 {name=l70_341 sig_type=std_logic lab=vss}
T {60 kohm, half of vdd on the open switch nodes} 3700 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 3640 160 0 0 {name=RU3N model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 3640 130 0 0 {name=l71_344 sig_type=std_logic lab=x3_n}
C {lab_pin.sym} 3640 190 0 0 {name=l71_345 sig_type=std_logic lab=lift3}
T {60 kohm, half of vdd on the open switch nodes} 3700 140 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 3640 320 0 0 {name=RD3N model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 3640 290 0 0 {name=l72_348 sig_type=std_logic lab=x3_n}
C {lab_pin.sym} 3640 350 0 0 {name=l72_349 sig_type=std_logic lab=vss}
T {60 kohm, half of vdd on the open switch nodes} 3700 300 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 3640 480 0 0 {name=CWX3P model=cparasitic spiceprefix=X C=4f
format="@spiceprefix@name @pinlist cparasitic C=4f"}
C {lab_pin.sym} 3640 450 0 0 {name=l73_352 sig_type=std_logic lab=x3_p}
C {lab_pin.sym} 3640 510 0 0 {name=l73_353 sig_type=std_logic lab=vss}
T {bank wiring, kept in proportion to the bit weight} 3700 460 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 3640 640 0 0 {name=CWX3N model=cparasitic spiceprefix=X C=4f
format="@spiceprefix@name @pinlist cparasitic C=4f"}
C {lab_pin.sym} 3640 610 0 0 {name=l74_356 sig_type=std_logic lab=x3_n}
C {lab_pin.sym} 3640 670 0 0 {name=l74_357 sig_type=std_logic lab=vss}
T {bank wiring, kept in proportion to the bit weight} 3700 620 0 0 0.18 0.18 {}
T {wire loads} 3560 730 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3640 800 0 0 {name=CW_d_p model=cparasitic spiceprefix=X C=8f
format="@spiceprefix@name @pinlist cparasitic C=8f"}
C {lab_pin.sym} 3640 770 0 0 {name=l75_361 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 3640 830 0 0 {name=l75_362 sig_type=std_logic lab=vss}
T {drain bus to the T1 leads} 3700 780 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 3640 960 0 0 {name=CW_d_n model=cparasitic spiceprefix=X C=8f
format="@spiceprefix@name @pinlist cparasitic C=8f"}
C {lab_pin.sym} 3640 930 0 0 {name=l76_365 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 3640 990 0 0 {name=l76_366 sig_type=std_logic lab=vss}
T {drain bus to the T1 leads} 3700 940 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 3640 1120 0 0 {name=CW_s_p model=cparasitic spiceprefix=X C=6f
format="@spiceprefix@name @pinlist cparasitic C=6f"}
C {lab_pin.sym} 3640 1090 0 0 {name=l77_369 sig_type=std_logic lab=s_p}
C {lab_pin.sym} 3640 1150 0 0 {name=l77_370 sig_type=std_logic lab=vss}
T {source bus to the T2 leads} 3700 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 3640 1280 0 0 {name=CW_s_n model=cparasitic spiceprefix=X C=6f
format="@spiceprefix@name @pinlist cparasitic C=6f"}
C {lab_pin.sym} 3640 1250 0 0 {name=l78_373 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 3640 1310 0 0 {name=l78_374 sig_type=std_logic lab=vss}
T {source bus to the T2 leads} 3700 1260 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 3640 1440 0 0 {name=CW_g_p model=cparasitic spiceprefix=X C=4f
format="@spiceprefix@name @pinlist cparasitic C=4f"}
C {lab_pin.sym} 3640 1410 0 0 {name=l79_377 sig_type=std_logic lab=g_p}
C {lab_pin.sym} 3640 1470 0 0 {name=l79_378 sig_type=std_logic lab=vss}
T {gate lead from T1} 3700 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 4160 0 0 0 {name=CW_g_n model=cparasitic spiceprefix=X C=4f
format="@spiceprefix@name @pinlist cparasitic C=4f"}
C {lab_pin.sym} 4160 -30 0 0 {name=l80_381 sig_type=std_logic lab=g_n}
C {lab_pin.sym} 4160 30 0 0 {name=l80_382 sig_type=std_logic lab=vss}
T {gate lead from T1} 4220 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 4160 160 0 0 {name=CW_cf model=cparasitic spiceprefix=X C=3f
format="@spiceprefix@name @pinlist cparasitic C=3f"}
C {lab_pin.sym} 4160 130 0 0 {name=l81_385 sig_type=std_logic lab=cf}
C {lab_pin.sym} 4160 190 0 0 {name=l81_386 sig_type=std_logic lab=vss}
T {C2 meeting point on the axis} 4220 140 0 0 0.18 0.18 {}
