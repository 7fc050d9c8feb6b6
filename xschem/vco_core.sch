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
C {sg13g2_pr/cap_cmim.sym} 0 640 0 0 {name=C2P model=cap_cmim spiceprefix=X w=15u l=15u m=1
format="@spiceprefix@name @pinlist cap_cmim w=15u l=15u m=1"}
C {lab_pin.sym} 0 610 0 0 {name=l4_43 sig_type=std_logic lab=s_p}
C {lab_pin.sym} 0 670 0 0 {name=l4_44 sig_type=std_logic lab=cf}
T {340 fF, holds the source divider near 0.5 at low vctrl and low band} 60 620 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C2N model=cap_cmim spiceprefix=X w=15u l=15u m=1
format="@spiceprefix@name @pinlist cap_cmim w=15u l=15u m=1"}
C {lab_pin.sym} 0 770 0 0 {name=l5_47 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 0 830 0 0 {name=l5_48 sig_type=std_logic lab=cf}
T {340 fF, holds the source divider near 0.5 at low vctrl and low band} 60 780 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 0 960 0 0 {name=RCF model=rhigh spiceprefix=X w=0.5u l=40u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=40u m=1 b=0"}
C {lab_pin.sym} 0 930 0 0 {name=l6_51 sig_type=std_logic lab=cf}
C {lab_pin.sym} 0 990 0 0 {name=l6_52 sig_type=std_logic lab=vss}
T {120 kohm DC path of the floating C2 node} 60 940 0 0 0.18 0.18 {}
T {source varactors} -80 1050 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=V1 model=sg13_lv_nmos spiceprefix=X w=36u l=1u ng=12 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=36u l=1u ng=12 as=7.74p ad=6.84p ps=47.16u pd=40.56u m=1"}
C {lab_pin.sym} 20 1090 0 1 {name=l7_56 sig_type=std_logic lab=s_p}
C {lab_pin.sym} -20 1120 0 0 {name=l7_57 sig_type=std_logic lab=vctrl_int}
C {lab_pin.sym} 20 1150 0 1 {name=l7_58 sig_type=std_logic lab=s_p}
C {lab_pin.sym} 20 1120 0 1 {name=l7_59 sig_type=std_logic lab=vss}
T {inversion varactor, wide enough for 6% per band behind the larger C2} 60 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=V2 model=sg13_lv_nmos spiceprefix=X w=36u l=1u ng=12 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=36u l=1u ng=12 as=7.74p ad=6.84p ps=47.16u pd=40.56u m=1"}
C {lab_pin.sym} 20 1250 0 1 {name=l8_62 sig_type=std_logic lab=s_n}
C {lab_pin.sym} -20 1280 0 0 {name=l8_63 sig_type=std_logic lab=vctrl_int}
C {lab_pin.sym} 20 1310 0 1 {name=l8_64 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 20 1280 0 1 {name=l8_65 sig_type=std_logic lab=vss}
T {inversion varactor, wide enough for 6% per band behind the larger C2} 60 1260 0 0 0.18 0.18 {}
T {band bit 0} -80 1370 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1440 0 0 {name=CB0P0 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 0 1410 0 0 {name=l9_69 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 0 1470 0 0 {name=l9_70 sig_type=std_logic lab=x0_p}
T {11 fF unit, about 1% band step} 60 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CB0PT model=cap_cmim spiceprefix=X w=1.14u l=1.14u m=1
format="@spiceprefix@name @pinlist cap_cmim w=1.14u l=1.14u m=1"}
C {lab_pin.sym} 520 -30 0 0 {name=l10_73 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 520 30 0 0 {name=l10_74 sig_type=std_logic lab=x0_p}
T {2 fF trim, returns the fixed lift-node parasitic so the bits stay binary} 580 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 520 160 0 0 {name=CB0N0 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 520 130 0 0 {name=l11_77 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 520 190 0 0 {name=l11_78 sig_type=std_logic lab=x0_n}
T {11 fF unit, about 1% band step} 580 140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 520 320 0 0 {name=CB0NT model=cap_cmim spiceprefix=X w=1.14u l=1.14u m=1
format="@spiceprefix@name @pinlist cap_cmim w=1.14u l=1.14u m=1"}
C {lab_pin.sym} 520 290 0 0 {name=l12_81 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 520 350 0 0 {name=l12_82 sig_type=std_logic lab=x0_n}
T {2 fF trim, returns the fixed lift-node parasitic so the bits stay binary} 580 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=S0 model=sg13_lv_nmos spiceprefix=X w=5.5u l=0.13u ng=2 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=5.5u l=0.13u ng=2 as=1.87p ad=1.045p ps=12.36u pd=6.26u m=1"}
C {lab_pin.sym} 540 450 0 1 {name=l13_85 sig_type=std_logic lab=x0_p}
C {lab_pin.sym} 500 480 0 0 {name=l13_86 sig_type=std_logic lab=b0}
C {lab_pin.sym} 540 510 0 1 {name=l13_87 sig_type=std_logic lab=x0_n}
C {lab_pin.sym} 540 480 0 1 {name=l13_88 sig_type=std_logic lab=vss}
T {120 ohm on, Q about 30 with its 1 unit pair} 580 460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 640 0 0 {name=SN0 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1"}
C {lab_pin.sym} 540 610 0 1 {name=l14_91 sig_type=std_logic lab=lift0}
C {lab_pin.sym} 500 640 0 0 {name=l14_92 sig_type=std_logic lab=b0}
C {lab_pin.sym} 540 670 0 1 {name=l14_93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 640 0 1 {name=l14_94 sig_type=std_logic lab=vss}
T {lift driver, pulls the bank nodes to vss when closed} 580 620 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=SP0 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1"}
C {lab_pin.sym} 540 830 0 1 {name=l15_97 sig_type=std_logic lab=lift0}
C {lab_pin.sym} 500 800 0 0 {name=l15_98 sig_type=std_logic lab=b0}
C {lab_pin.sym} 540 770 0 1 {name=l15_99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 800 0 1 {name=l15_100 sig_type=std_logic lab=vdd}
T {lift driver, raises the bank nodes when open} 580 780 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 520 960 0 0 {name=RU0P model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 520 930 0 0 {name=l16_103 sig_type=std_logic lab=x0_p}
C {lab_pin.sym} 520 990 0 0 {name=l16_104 sig_type=std_logic lab=lift0}
T {60 kohm, half of vdd on the open switch nodes} 580 940 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 520 1120 0 0 {name=RD0P model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 520 1090 0 0 {name=l17_107 sig_type=std_logic lab=x0_p}
C {lab_pin.sym} 520 1150 0 0 {name=l17_108 sig_type=std_logic lab=vss}
T {60 kohm, half of vdd on the open switch nodes} 580 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 520 1280 0 0 {name=RU0N model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 520 1250 0 0 {name=l18_111 sig_type=std_logic lab=x0_n}
C {lab_pin.sym} 520 1310 0 0 {name=l18_112 sig_type=std_logic lab=lift0}
T {60 kohm, half of vdd on the open switch nodes} 580 1260 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 520 1440 0 0 {name=RD0N model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 520 1410 0 0 {name=l19_115 sig_type=std_logic lab=x0_n}
C {lab_pin.sym} 520 1470 0 0 {name=l19_116 sig_type=std_logic lab=vss}
T {60 kohm, half of vdd on the open switch nodes} 580 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1040 0 0 0 {name=CWX0P model=cparasitic spiceprefix=X C=0.5f
format="@spiceprefix@name @pinlist cparasitic C=0.5f"}
C {lab_pin.sym} 1040 -30 0 0 {name=l20_119 sig_type=std_logic lab=x0_p}
C {lab_pin.sym} 1040 30 0 0 {name=l20_120 sig_type=std_logic lab=vss}
T {bank wiring, kept in proportion to the bit weight} 1100 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1040 160 0 0 {name=CWX0N model=cparasitic spiceprefix=X C=0.5f
format="@spiceprefix@name @pinlist cparasitic C=0.5f"}
C {lab_pin.sym} 1040 130 0 0 {name=l21_123 sig_type=std_logic lab=x0_n}
C {lab_pin.sym} 1040 190 0 0 {name=l21_124 sig_type=std_logic lab=vss}
T {bank wiring, kept in proportion to the bit weight} 1100 140 0 0 0.18 0.18 {}
T {band bit 1} 960 250 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1040 320 0 0 {name=CB1P0 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 1040 290 0 0 {name=l22_128 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 1040 350 0 0 {name=l22_129 sig_type=std_logic lab=x1_p}
T {11 fF unit, about 1% band step} 1100 300 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 480 0 0 {name=CB1P1 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 1040 450 0 0 {name=l23_132 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 1040 510 0 0 {name=l23_133 sig_type=std_logic lab=x1_p}
T {11 fF unit, about 1% band step} 1100 460 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 640 0 0 {name=CB1PT model=cap_cmim spiceprefix=X w=1.14u l=1.14u m=1
format="@spiceprefix@name @pinlist cap_cmim w=1.14u l=1.14u m=1"}
C {lab_pin.sym} 1040 610 0 0 {name=l24_136 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 1040 670 0 0 {name=l24_137 sig_type=std_logic lab=x1_p}
T {2 fF trim, returns the fixed lift-node parasitic so the bits stay binary} 1100 620 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 800 0 0 {name=CB1N0 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 1040 770 0 0 {name=l25_140 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 1040 830 0 0 {name=l25_141 sig_type=std_logic lab=x1_n}
T {11 fF unit, about 1% band step} 1100 780 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 960 0 0 {name=CB1N1 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 1040 930 0 0 {name=l26_144 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 1040 990 0 0 {name=l26_145 sig_type=std_logic lab=x1_n}
T {11 fF unit, about 1% band step} 1100 940 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1120 0 0 {name=CB1NT model=cap_cmim spiceprefix=X w=1.14u l=1.14u m=1
format="@spiceprefix@name @pinlist cap_cmim w=1.14u l=1.14u m=1"}
C {lab_pin.sym} 1040 1090 0 0 {name=l27_148 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 1040 1150 0 0 {name=l27_149 sig_type=std_logic lab=x1_n}
T {2 fF trim, returns the fixed lift-node parasitic so the bits stay binary} 1100 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1280 0 0 {name=S1 model=sg13_lv_nmos spiceprefix=X w=11u l=0.13u ng=4 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=11u l=0.13u ng=4 as=2.915p ad=2.09p ps=18.62u pd=12.52u m=1"}
C {lab_pin.sym} 1060 1250 0 1 {name=l28_152 sig_type=std_logic lab=x1_p}
C {lab_pin.sym} 1020 1280 0 0 {name=l28_153 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1060 1310 0 1 {name=l28_154 sig_type=std_logic lab=x1_n}
C {lab_pin.sym} 1060 1280 0 1 {name=l28_155 sig_type=std_logic lab=vss}
T {60 ohm on, Q about 30 with its 2 unit pairs} 1100 1260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1440 0 0 {name=SN1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1"}
C {lab_pin.sym} 1060 1410 0 1 {name=l29_158 sig_type=std_logic lab=lift1}
C {lab_pin.sym} 1020 1440 0 0 {name=l29_159 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1060 1470 0 1 {name=l29_160 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1440 0 1 {name=l29_161 sig_type=std_logic lab=vss}
T {lift driver, pulls the bank nodes to vss when closed} 1100 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=SP1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1"}
C {lab_pin.sym} 1580 30 0 1 {name=l30_164 sig_type=std_logic lab=lift1}
C {lab_pin.sym} 1540 0 0 0 {name=l30_165 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1580 -30 0 1 {name=l30_166 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 0 0 1 {name=l30_167 sig_type=std_logic lab=vdd}
T {lift driver, raises the bank nodes when open} 1620 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1560 160 0 0 {name=RU1P model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 1560 130 0 0 {name=l31_170 sig_type=std_logic lab=x1_p}
C {lab_pin.sym} 1560 190 0 0 {name=l31_171 sig_type=std_logic lab=lift1}
T {60 kohm, half of vdd on the open switch nodes} 1620 140 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1560 320 0 0 {name=RD1P model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 1560 290 0 0 {name=l32_174 sig_type=std_logic lab=x1_p}
C {lab_pin.sym} 1560 350 0 0 {name=l32_175 sig_type=std_logic lab=vss}
T {60 kohm, half of vdd on the open switch nodes} 1620 300 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1560 480 0 0 {name=RU1N model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 1560 450 0 0 {name=l33_178 sig_type=std_logic lab=x1_n}
C {lab_pin.sym} 1560 510 0 0 {name=l33_179 sig_type=std_logic lab=lift1}
T {60 kohm, half of vdd on the open switch nodes} 1620 460 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1560 640 0 0 {name=RD1N model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 1560 610 0 0 {name=l34_182 sig_type=std_logic lab=x1_n}
C {lab_pin.sym} 1560 670 0 0 {name=l34_183 sig_type=std_logic lab=vss}
T {60 kohm, half of vdd on the open switch nodes} 1620 620 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1560 800 0 0 {name=CWX1P model=cparasitic spiceprefix=X C=1f
format="@spiceprefix@name @pinlist cparasitic C=1f"}
C {lab_pin.sym} 1560 770 0 0 {name=l35_186 sig_type=std_logic lab=x1_p}
C {lab_pin.sym} 1560 830 0 0 {name=l35_187 sig_type=std_logic lab=vss}
T {bank wiring, kept in proportion to the bit weight} 1620 780 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1560 960 0 0 {name=CWX1N model=cparasitic spiceprefix=X C=1f
format="@spiceprefix@name @pinlist cparasitic C=1f"}
C {lab_pin.sym} 1560 930 0 0 {name=l36_190 sig_type=std_logic lab=x1_n}
C {lab_pin.sym} 1560 990 0 0 {name=l36_191 sig_type=std_logic lab=vss}
T {bank wiring, kept in proportion to the bit weight} 1620 940 0 0 0.18 0.18 {}
T {band bit 2} 1480 1050 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1120 0 0 {name=CB2P0 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 1560 1090 0 0 {name=l37_195 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 1560 1150 0 0 {name=l37_196 sig_type=std_logic lab=x2_p}
T {11 fF unit, about 1% band step} 1620 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1280 0 0 {name=CB2P1 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 1560 1250 0 0 {name=l38_199 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 1560 1310 0 0 {name=l38_200 sig_type=std_logic lab=x2_p}
T {11 fF unit, about 1% band step} 1620 1260 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1440 0 0 {name=CB2P2 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 1560 1410 0 0 {name=l39_203 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 1560 1470 0 0 {name=l39_204 sig_type=std_logic lab=x2_p}
T {11 fF unit, about 1% band step} 1620 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2080 0 0 0 {name=CB2P3 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 2080 -30 0 0 {name=l40_207 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 2080 30 0 0 {name=l40_208 sig_type=std_logic lab=x2_p}
T {11 fF unit, about 1% band step} 2140 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2080 160 0 0 {name=CB2PT model=cap_cmim spiceprefix=X w=1.14u l=1.14u m=1
format="@spiceprefix@name @pinlist cap_cmim w=1.14u l=1.14u m=1"}
C {lab_pin.sym} 2080 130 0 0 {name=l41_211 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 2080 190 0 0 {name=l41_212 sig_type=std_logic lab=x2_p}
T {2 fF trim, returns the fixed lift-node parasitic so the bits stay binary} 2140 140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2080 320 0 0 {name=CB2N0 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 2080 290 0 0 {name=l42_215 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 2080 350 0 0 {name=l42_216 sig_type=std_logic lab=x2_n}
T {11 fF unit, about 1% band step} 2140 300 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2080 480 0 0 {name=CB2N1 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 2080 450 0 0 {name=l43_219 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 2080 510 0 0 {name=l43_220 sig_type=std_logic lab=x2_n}
T {11 fF unit, about 1% band step} 2140 460 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2080 640 0 0 {name=CB2N2 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 2080 610 0 0 {name=l44_223 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 2080 670 0 0 {name=l44_224 sig_type=std_logic lab=x2_n}
T {11 fF unit, about 1% band step} 2140 620 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2080 800 0 0 {name=CB2N3 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 2080 770 0 0 {name=l45_227 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 2080 830 0 0 {name=l45_228 sig_type=std_logic lab=x2_n}
T {11 fF unit, about 1% band step} 2140 780 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2080 960 0 0 {name=CB2NT model=cap_cmim spiceprefix=X w=1.14u l=1.14u m=1
format="@spiceprefix@name @pinlist cap_cmim w=1.14u l=1.14u m=1"}
C {lab_pin.sym} 2080 930 0 0 {name=l46_231 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 2080 990 0 0 {name=l46_232 sig_type=std_logic lab=x2_n}
T {2 fF trim, returns the fixed lift-node parasitic so the bits stay binary} 2140 940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1120 0 0 {name=S2 model=sg13_lv_nmos spiceprefix=X w=22u l=0.13u ng=8 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=22u l=0.13u ng=8 as=5.005p ad=4.18p ps=31.14u pd=25.04u m=1"}
C {lab_pin.sym} 2100 1090 0 1 {name=l47_235 sig_type=std_logic lab=x2_p}
C {lab_pin.sym} 2060 1120 0 0 {name=l47_236 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2100 1150 0 1 {name=l47_237 sig_type=std_logic lab=x2_n}
C {lab_pin.sym} 2100 1120 0 1 {name=l47_238 sig_type=std_logic lab=vss}
T {30 ohm on, Q about 30 with its 4 unit pairs} 2140 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1280 0 0 {name=SN2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1"}
C {lab_pin.sym} 2100 1250 0 1 {name=l48_241 sig_type=std_logic lab=lift2}
C {lab_pin.sym} 2060 1280 0 0 {name=l48_242 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2100 1310 0 1 {name=l48_243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1280 0 1 {name=l48_244 sig_type=std_logic lab=vss}
T {lift driver, pulls the bank nodes to vss when closed} 2140 1260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1440 0 0 {name=SP2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1"}
C {lab_pin.sym} 2100 1470 0 1 {name=l49_247 sig_type=std_logic lab=lift2}
C {lab_pin.sym} 2060 1440 0 0 {name=l49_248 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2100 1410 0 1 {name=l49_249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 1440 0 1 {name=l49_250 sig_type=std_logic lab=vdd}
T {lift driver, raises the bank nodes when open} 2140 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 2600 0 0 0 {name=RU2P model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 2600 -30 0 0 {name=l50_253 sig_type=std_logic lab=x2_p}
C {lab_pin.sym} 2600 30 0 0 {name=l50_254 sig_type=std_logic lab=lift2}
T {60 kohm, half of vdd on the open switch nodes} 2660 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 2600 160 0 0 {name=RD2P model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 2600 130 0 0 {name=l51_257 sig_type=std_logic lab=x2_p}
C {lab_pin.sym} 2600 190 0 0 {name=l51_258 sig_type=std_logic lab=vss}
T {60 kohm, half of vdd on the open switch nodes} 2660 140 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 2600 320 0 0 {name=RU2N model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 2600 290 0 0 {name=l52_261 sig_type=std_logic lab=x2_n}
C {lab_pin.sym} 2600 350 0 0 {name=l52_262 sig_type=std_logic lab=lift2}
T {60 kohm, half of vdd on the open switch nodes} 2660 300 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 2600 480 0 0 {name=RD2N model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 2600 450 0 0 {name=l53_265 sig_type=std_logic lab=x2_n}
C {lab_pin.sym} 2600 510 0 0 {name=l53_266 sig_type=std_logic lab=vss}
T {60 kohm, half of vdd on the open switch nodes} 2660 460 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 2600 640 0 0 {name=CWX2P model=cparasitic spiceprefix=X C=2f
format="@spiceprefix@name @pinlist cparasitic C=2f"}
C {lab_pin.sym} 2600 610 0 0 {name=l54_269 sig_type=std_logic lab=x2_p}
C {lab_pin.sym} 2600 670 0 0 {name=l54_270 sig_type=std_logic lab=vss}
T {bank wiring, kept in proportion to the bit weight} 2660 620 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 2600 800 0 0 {name=CWX2N model=cparasitic spiceprefix=X C=2f
format="@spiceprefix@name @pinlist cparasitic C=2f"}
C {lab_pin.sym} 2600 770 0 0 {name=l55_273 sig_type=std_logic lab=x2_n}
C {lab_pin.sym} 2600 830 0 0 {name=l55_274 sig_type=std_logic lab=vss}
T {bank wiring, kept in proportion to the bit weight} 2660 780 0 0 0.18 0.18 {}
T {band bit 3} 2520 890 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2600 960 0 0 {name=CB3P0 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 2600 930 0 0 {name=l56_278 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 2600 990 0 0 {name=l56_279 sig_type=std_logic lab=x3_p}
T {11 fF unit, about 1% band step} 2660 940 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2600 1120 0 0 {name=CB3P1 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 2600 1090 0 0 {name=l57_282 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 2600 1150 0 0 {name=l57_283 sig_type=std_logic lab=x3_p}
T {11 fF unit, about 1% band step} 2660 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2600 1280 0 0 {name=CB3P2 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 2600 1250 0 0 {name=l58_286 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 2600 1310 0 0 {name=l58_287 sig_type=std_logic lab=x3_p}
T {11 fF unit, about 1% band step} 2660 1260 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2600 1440 0 0 {name=CB3P3 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 2600 1410 0 0 {name=l59_290 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 2600 1470 0 0 {name=l59_291 sig_type=std_logic lab=x3_p}
T {11 fF unit, about 1% band step} 2660 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3120 0 0 0 {name=CB3P4 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 3120 -30 0 0 {name=l60_294 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 3120 30 0 0 {name=l60_295 sig_type=std_logic lab=x3_p}
T {11 fF unit, about 1% band step} 3180 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3120 160 0 0 {name=CB3P5 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 3120 130 0 0 {name=l61_298 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 3120 190 0 0 {name=l61_299 sig_type=std_logic lab=x3_p}
T {11 fF unit, about 1% band step} 3180 140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3120 320 0 0 {name=CB3P6 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 3120 290 0 0 {name=l62_302 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 3120 350 0 0 {name=l62_303 sig_type=std_logic lab=x3_p}
T {11 fF unit, about 1% band step} 3180 300 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3120 480 0 0 {name=CB3P7 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 3120 450 0 0 {name=l63_306 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 3120 510 0 0 {name=l63_307 sig_type=std_logic lab=x3_p}
T {11 fF unit, about 1% band step} 3180 460 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3120 640 0 0 {name=CB3PT model=cap_cmim spiceprefix=X w=1.14u l=1.14u m=1
format="@spiceprefix@name @pinlist cap_cmim w=1.14u l=1.14u m=1"}
C {lab_pin.sym} 3120 610 0 0 {name=l64_310 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 3120 670 0 0 {name=l64_311 sig_type=std_logic lab=x3_p}
T {2 fF trim, returns the fixed lift-node parasitic so the bits stay binary} 3180 620 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3120 800 0 0 {name=CB3N0 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 3120 770 0 0 {name=l65_314 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 3120 830 0 0 {name=l65_315 sig_type=std_logic lab=x3_n}
T {11 fF unit, about 1% band step} 3180 780 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3120 960 0 0 {name=CB3N1 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 3120 930 0 0 {name=l66_318 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 3120 990 0 0 {name=l66_319 sig_type=std_logic lab=x3_n}
T {11 fF unit, about 1% band step} 3180 940 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3120 1120 0 0 {name=CB3N2 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 3120 1090 0 0 {name=l67_322 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 3120 1150 0 0 {name=l67_323 sig_type=std_logic lab=x3_n}
T {11 fF unit, about 1% band step} 3180 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3120 1280 0 0 {name=CB3N3 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 3120 1250 0 0 {name=l68_326 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 3120 1310 0 0 {name=l68_327 sig_type=std_logic lab=x3_n}
T {11 fF unit, about 1% band step} 3180 1260 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3120 1440 0 0 {name=CB3N4 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 3120 1410 0 0 {name=l69_330 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 3120 1470 0 0 {name=l69_331 sig_type=std_logic lab=x3_n}
T {11 fF unit, about 1% band step} 3180 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3640 0 0 0 {name=CB3N5 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 3640 -30 0 0 {name=l70_334 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 3640 30 0 0 {name=l70_335 sig_type=std_logic lab=x3_n}
T {11 fF unit, about 1% band step} 3700 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3640 160 0 0 {name=CB3N6 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 3640 130 0 0 {name=l71_338 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 3640 190 0 0 {name=l71_339 sig_type=std_logic lab=x3_n}
T {11 fF unit, about 1% band step} 3700 140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3640 320 0 0 {name=CB3N7 model=cap_cmim spiceprefix=X w=2.6u l=2.6u m=1
format="@spiceprefix@name @pinlist cap_cmim w=2.6u l=2.6u m=1"}
C {lab_pin.sym} 3640 290 0 0 {name=l72_342 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 3640 350 0 0 {name=l72_343 sig_type=std_logic lab=x3_n}
T {11 fF unit, about 1% band step} 3700 300 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3640 480 0 0 {name=CB3NT model=cap_cmim spiceprefix=X w=1.14u l=1.14u m=1
format="@spiceprefix@name @pinlist cap_cmim w=1.14u l=1.14u m=1"}
C {lab_pin.sym} 3640 450 0 0 {name=l73_346 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 3640 510 0 0 {name=l73_347 sig_type=std_logic lab=x3_n}
T {2 fF trim, returns the fixed lift-node parasitic so the bits stay binary} 3700 460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 640 0 0 {name=S3 model=sg13_lv_nmos spiceprefix=X w=44u l=0.13u ng=16 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=44u l=0.13u ng=16 as=9.185p ad=8.36p ps=56.18u pd=50.08u m=1"}
C {lab_pin.sym} 3660 610 0 1 {name=l74_350 sig_type=std_logic lab=x3_p}
C {lab_pin.sym} 3620 640 0 0 {name=l74_351 sig_type=std_logic lab=b3}
C {lab_pin.sym} 3660 670 0 1 {name=l74_352 sig_type=std_logic lab=x3_n}
C {lab_pin.sym} 3660 640 0 1 {name=l74_353 sig_type=std_logic lab=vss}
T {15 ohm on, Q about 30 with its 8 unit pairs} 3700 620 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 800 0 0 {name=SN3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1"}
C {lab_pin.sym} 3660 770 0 1 {name=l75_356 sig_type=std_logic lab=lift3}
C {lab_pin.sym} 3620 800 0 0 {name=l75_357 sig_type=std_logic lab=b3}
C {lab_pin.sym} 3660 830 0 1 {name=l75_358 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3660 800 0 1 {name=l75_359 sig_type=std_logic lab=vss}
T {lift driver, pulls the bank nodes to vss when closed} 3700 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 960 0 0 {name=SP3 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1"}
C {lab_pin.sym} 3660 990 0 1 {name=l76_362 sig_type=std_logic lab=lift3}
C {lab_pin.sym} 3620 960 0 0 {name=l76_363 sig_type=std_logic lab=b3}
C {lab_pin.sym} 3660 930 0 1 {name=l76_364 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3660 960 0 1 {name=l76_365 sig_type=std_logic lab=vdd}
T {lift driver, raises the bank nodes when open} 3700 940 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 3640 1120 0 0 {name=RU3P model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 3640 1090 0 0 {name=l77_368 sig_type=std_logic lab=x3_p}
C {lab_pin.sym} 3640 1150 0 0 {name=l77_369 sig_type=std_logic lab=lift3}
T {60 kohm, half of vdd on the open switch nodes} 3700 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 3640 1280 0 0 {name=RD3P model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 3640 1250 0 0 {name=l78_372 sig_type=std_logic lab=x3_p}
C {lab_pin.sym} 3640 1310 0 0 {name=l78_373 sig_type=std_logic lab=vss}
T {60 kohm, half of vdd on the open switch nodes} 3700 1260 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 3640 1440 0 0 {name=RU3N model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 3640 1410 0 0 {name=l79_376 sig_type=std_logic lab=x3_n}
C {lab_pin.sym} 3640 1470 0 0 {name=l79_377 sig_type=std_logic lab=lift3}
T {60 kohm, half of vdd on the open switch nodes} 3700 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 4160 0 0 0 {name=RD3N model=rhigh spiceprefix=X w=0.5u l=20u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=20u m=1 b=0"}
C {lab_pin.sym} 4160 -30 0 0 {name=l80_380 sig_type=std_logic lab=x3_n}
C {lab_pin.sym} 4160 30 0 0 {name=l80_381 sig_type=std_logic lab=vss}
T {60 kohm, half of vdd on the open switch nodes} 4220 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 4160 160 0 0 {name=CWX3P model=cparasitic spiceprefix=X C=4f
format="@spiceprefix@name @pinlist cparasitic C=4f"}
C {lab_pin.sym} 4160 130 0 0 {name=l81_384 sig_type=std_logic lab=x3_p}
C {lab_pin.sym} 4160 190 0 0 {name=l81_385 sig_type=std_logic lab=vss}
T {bank wiring, kept in proportion to the bit weight} 4220 140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 4160 320 0 0 {name=CWX3N model=cparasitic spiceprefix=X C=4f
format="@spiceprefix@name @pinlist cparasitic C=4f"}
C {lab_pin.sym} 4160 290 0 0 {name=l82_388 sig_type=std_logic lab=x3_n}
C {lab_pin.sym} 4160 350 0 0 {name=l82_389 sig_type=std_logic lab=vss}
T {bank wiring, kept in proportion to the bit weight} 4220 300 0 0 0.18 0.18 {}
T {wire loads} 4080 410 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 4160 480 0 0 {name=CW_d_p model=cparasitic spiceprefix=X C=8f
format="@spiceprefix@name @pinlist cparasitic C=8f"}
C {lab_pin.sym} 4160 450 0 0 {name=l83_393 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 4160 510 0 0 {name=l83_394 sig_type=std_logic lab=vss}
T {drain bus to the T1 leads} 4220 460 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 4160 640 0 0 {name=CW_d_n model=cparasitic spiceprefix=X C=8f
format="@spiceprefix@name @pinlist cparasitic C=8f"}
C {lab_pin.sym} 4160 610 0 0 {name=l84_397 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 4160 670 0 0 {name=l84_398 sig_type=std_logic lab=vss}
T {drain bus to the T1 leads} 4220 620 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 4160 800 0 0 {name=CW_s_p model=cparasitic spiceprefix=X C=6f
format="@spiceprefix@name @pinlist cparasitic C=6f"}
C {lab_pin.sym} 4160 770 0 0 {name=l85_401 sig_type=std_logic lab=s_p}
C {lab_pin.sym} 4160 830 0 0 {name=l85_402 sig_type=std_logic lab=vss}
T {source bus to the T2 leads} 4220 780 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 4160 960 0 0 {name=CW_s_n model=cparasitic spiceprefix=X C=6f
format="@spiceprefix@name @pinlist cparasitic C=6f"}
C {lab_pin.sym} 4160 930 0 0 {name=l86_405 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 4160 990 0 0 {name=l86_406 sig_type=std_logic lab=vss}
T {source bus to the T2 leads} 4220 940 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 4160 1120 0 0 {name=CW_g_p model=cparasitic spiceprefix=X C=4f
format="@spiceprefix@name @pinlist cparasitic C=4f"}
C {lab_pin.sym} 4160 1090 0 0 {name=l87_409 sig_type=std_logic lab=g_p}
C {lab_pin.sym} 4160 1150 0 0 {name=l87_410 sig_type=std_logic lab=vss}
T {gate lead from T1} 4220 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 4160 1280 0 0 {name=CW_g_n model=cparasitic spiceprefix=X C=4f
format="@spiceprefix@name @pinlist cparasitic C=4f"}
C {lab_pin.sym} 4160 1250 0 0 {name=l88_413 sig_type=std_logic lab=g_n}
C {lab_pin.sym} 4160 1310 0 0 {name=l88_414 sig_type=std_logic lab=vss}
T {gate lead from T1} 4220 1260 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 4160 1440 0 0 {name=CW_cf model=cparasitic spiceprefix=X C=3f
format="@spiceprefix@name @pinlist cparasitic C=3f"}
C {lab_pin.sym} 4160 1410 0 0 {name=l89_417 sig_type=std_logic lab=cf}
C {lab_pin.sym} 4160 1470 0 0 {name=l89_418 sig_type=std_logic lab=vss}
T {C2 meeting point on the axis} 4220 1420 0 0 0.18 0.18 {}
