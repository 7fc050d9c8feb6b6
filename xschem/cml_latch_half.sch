v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_latch_half  (typed out by tools/typeset_schematic.py from leaf/cml_latch_half.spice)} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} -300 -200 0 0 {name=p0 lab=d_p}
C {iopin.sym} -300 -180 0 0 {name=p1 lab=d_n}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=ck_p}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=ck_n}
C {iopin.sym} -300 -120 0 0 {name=p4 lab=q_p}
C {iopin.sym} -300 -100 0 0 {name=p5 lab=q_n}
C {iopin.sym} -300 -80 0 0 {name=p6 lab=ibias}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -40 0 0 {name=p8 lab=vss}
T {clock bias} -80 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB model=sg13_lv_nmos spiceprefix=X w=0.25u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=1"}
C {lab_pin.sym} 20 -30 0 1 {name=l0_18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l0_19 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l0_20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l0_21 sig_type=std_logic lab=vss}
T {10 uA, the two latches of a divider share 20 uA} 60 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 0 160 0 0 {name=RB1 model=rhigh spiceprefix=X w=0.5u l=2u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=2u m=1 b=0"}
C {lab_pin.sym} 0 130 0 0 {name=l1_24 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 190 0 0 {name=l1_25 sig_type=std_logic lab=clk_p}
T {6.8 kohm clock bias, 0.3 ns settling with the coupling cap} 60 140 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 0 320 0 0 {name=RB2 model=rhigh spiceprefix=X w=0.5u l=2u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=2u m=1 b=0"}
C {lab_pin.sym} 0 290 0 0 {name=l2_28 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 350 0 0 {name=l2_29 sig_type=std_logic lab=clk_n}
T {6.8 kohm clock bias, 0.3 ns settling with the coupling cap} 60 300 0 0 0.18 0.18 {}
T {clock coupling} -80 410 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=C1 model=cap_cmim spiceprefix=X w=5.5u l=5.5u m=1
format="@spiceprefix@name @pinlist cap_cmim w=5.5u l=5.5u m=1"}
C {lab_pin.sym} 0 450 0 0 {name=l3_33 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 0 510 0 0 {name=l3_34 sig_type=std_logic lab=clk_p}
T {45 fF, five times the clock gate} 60 460 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 640 0 0 {name=C2 model=cap_cmim spiceprefix=X w=5.5u l=5.5u m=1
format="@spiceprefix@name @pinlist cap_cmim w=5.5u l=5.5u m=1"}
C {lab_pin.sym} 0 610 0 0 {name=l4_37 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 0 670 0 0 {name=l4_38 sig_type=std_logic lab=clk_n}
T {45 fF, five times the clock gate} 60 620 0 0 0.18 0.18 {}
T {clock switches} -80 730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MC1 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u m=1"}
C {lab_pin.sym} 20 770 0 1 {name=l5_42 sig_type=std_logic lab=track}
C {lab_pin.sym} -20 800 0 0 {name=l5_43 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 20 830 0 1 {name=l5_44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l5_45 sig_type=std_logic lab=vss}
T {0.16 mA at bias, a third of the 10 GHz stage, no tail so the stack fits 1.08 V} 60 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MC2 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u m=1"}
C {lab_pin.sym} 20 930 0 1 {name=l6_48 sig_type=std_logic lab=hold}
C {lab_pin.sym} -20 960 0 0 {name=l6_49 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 20 990 0 1 {name=l6_50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l6_51 sig_type=std_logic lab=vss}
T {0.16 mA at bias, a third of the 10 GHz stage, no tail so the stack fits 1.08 V} 60 940 0 0 0.18 0.18 {}
T {tracking pair} -80 1050 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MD1 model=sg13_lv_nmos spiceprefix=X w=3.4u l=0.13u ng=2 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=3.4u l=0.13u ng=2 as=1.156p ad=0.646p ps=8.16u pd=4.16u m=1"}
C {lab_pin.sym} 20 1090 0 1 {name=l7_55 sig_type=std_logic lab=q_n}
C {lab_pin.sym} -20 1120 0 0 {name=l7_56 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 20 1150 0 1 {name=l7_57 sig_type=std_logic lab=track}
C {lab_pin.sym} 20 1120 0 1 {name=l7_58 sig_type=std_logic lab=vss}
T {wide for low Vgs, keeps the clock switch saturated} 60 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MD2 model=sg13_lv_nmos spiceprefix=X w=3.4u l=0.13u ng=2 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=3.4u l=0.13u ng=2 as=1.156p ad=0.646p ps=8.16u pd=4.16u m=1"}
C {lab_pin.sym} 20 1250 0 1 {name=l8_61 sig_type=std_logic lab=q_p}
C {lab_pin.sym} -20 1280 0 0 {name=l8_62 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 20 1310 0 1 {name=l8_63 sig_type=std_logic lab=track}
C {lab_pin.sym} 20 1280 0 1 {name=l8_64 sig_type=std_logic lab=vss}
T {wide for low Vgs, keeps the clock switch saturated} 60 1260 0 0 0.18 0.18 {}
T {holding pair} -80 1370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MH1 model=sg13_lv_nmos spiceprefix=X w=3.4u l=0.13u ng=2 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=3.4u l=0.13u ng=2 as=1.156p ad=0.646p ps=8.16u pd=4.16u m=1"}
C {lab_pin.sym} 20 1410 0 1 {name=l9_68 sig_type=std_logic lab=q_n}
C {lab_pin.sym} -20 1440 0 0 {name=l9_69 sig_type=std_logic lab=q_p}
C {lab_pin.sym} 20 1470 0 1 {name=l9_70 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 1440 0 1 {name=l9_71 sig_type=std_logic lab=vss}
T {width of the tracking pair, locks on the small first-stage swing} 60 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MH2 model=sg13_lv_nmos spiceprefix=X w=3.4u l=0.13u ng=2 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=3.4u l=0.13u ng=2 as=1.156p ad=0.646p ps=8.16u pd=4.16u m=1"}
C {lab_pin.sym} 540 -30 0 1 {name=l10_74 sig_type=std_logic lab=q_p}
C {lab_pin.sym} 500 0 0 0 {name=l10_75 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 540 30 0 1 {name=l10_76 sig_type=std_logic lab=hold}
C {lab_pin.sym} 540 0 0 1 {name=l10_77 sig_type=std_logic lab=vss}
T {width of the tracking pair, locks on the small first-stage swing} 580 -20 0 0 0.18 0.18 {}
T {loads} 440 90 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 520 160 0 0 {name=R1 model=rppd spiceprefix=X w=1u l=7.6u m=1
format="@spiceprefix@name @pinlist vss rppd w=1u l=7.6u m=1 b=0"}
C {lab_pin.sym} 520 130 0 0 {name=l11_81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 190 0 0 {name=l11_82 sig_type=std_logic lab=q_p}
T {2 kohm, same drop and hold gain as the 10 GHz stage, 2.5 GHz out needs no more bandwidth} 580 140 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 520 320 0 0 {name=R2 model=rppd spiceprefix=X w=1u l=7.6u m=1
format="@spiceprefix@name @pinlist vss rppd w=1u l=7.6u m=1 b=0"}
C {lab_pin.sym} 520 290 0 0 {name=l12_85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 350 0 0 {name=l12_86 sig_type=std_logic lab=q_n}
T {2 kohm, same drop and hold gain as the 10 GHz stage, 2.5 GHz out needs no more bandwidth} 580 300 0 0 0.18 0.18 {}
T {wire loads} 440 410 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 520 480 0 0 {name=CW_ck_p model=cparasitic spiceprefix=X C=6f
format="@spiceprefix@name @pinlist cparasitic C=6f"}
C {lab_pin.sym} 520 450 0 0 {name=l13_90 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 520 510 0 0 {name=l13_91 sig_type=std_logic lab=vss}
T {clock route} 580 460 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 520 640 0 0 {name=CW_ck_n model=cparasitic spiceprefix=X C=6f
format="@spiceprefix@name @pinlist cparasitic C=6f"}
C {lab_pin.sym} 520 610 0 0 {name=l14_94 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 520 670 0 0 {name=l14_95 sig_type=std_logic lab=vss}
T {clock route} 580 620 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 520 800 0 0 {name=CW_clk_p model=cparasitic spiceprefix=X C=3f
format="@spiceprefix@name @pinlist cparasitic C=3f"}
C {lab_pin.sym} 520 770 0 0 {name=l15_98 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 520 830 0 0 {name=l15_99 sig_type=std_logic lab=vss}
T {gate strap} 580 780 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 520 960 0 0 {name=CW_clk_n model=cparasitic spiceprefix=X C=3f
format="@spiceprefix@name @pinlist cparasitic C=3f"}
C {lab_pin.sym} 520 930 0 0 {name=l16_102 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 520 990 0 0 {name=l16_103 sig_type=std_logic lab=vss}
T {gate strap} 580 940 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 520 1120 0 0 {name=CW_track model=cparasitic spiceprefix=X C=2f
format="@spiceprefix@name @pinlist cparasitic C=2f"}
C {lab_pin.sym} 520 1090 0 0 {name=l17_106 sig_type=std_logic lab=track}
C {lab_pin.sym} 520 1150 0 0 {name=l17_107 sig_type=std_logic lab=vss}
T {common source} 580 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 520 1280 0 0 {name=CW_hold model=cparasitic spiceprefix=X C=2f
format="@spiceprefix@name @pinlist cparasitic C=2f"}
C {lab_pin.sym} 520 1250 0 0 {name=l18_110 sig_type=std_logic lab=hold}
C {lab_pin.sym} 520 1310 0 0 {name=l18_111 sig_type=std_logic lab=vss}
T {common source} 580 1260 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 520 1440 0 0 {name=CW_q_p model=cparasitic spiceprefix=X C=8f
format="@spiceprefix@name @pinlist cparasitic C=8f"}
C {lab_pin.sym} 520 1410 0 0 {name=l19_114 sig_type=std_logic lab=q_p}
C {lab_pin.sym} 520 1470 0 0 {name=l19_115 sig_type=std_logic lab=vss}
T {route to the next latch} 580 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1040 0 0 0 {name=CW_q_n model=cparasitic spiceprefix=X C=8f
format="@spiceprefix@name @pinlist cparasitic C=8f"}
C {lab_pin.sym} 1040 -30 0 0 {name=l20_118 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1040 30 0 0 {name=l20_119 sig_type=std_logic lab=vss}
T {route to the next latch} 1100 -20 0 0 0.18 0.18 {}
