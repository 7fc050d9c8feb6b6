v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_to_cmos  (typed out by tools/typeset_schematic.py from leaf/cml_to_cmos.spice)} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} -300 -200 0 0 {name=p0 lab=in_p}
C {iopin.sym} -300 -180 0 0 {name=p1 lab=in_n}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=ibias}
C {iopin.sym} -300 -120 0 0 {name=p4 lab=en}
C {iopin.sym} -300 -100 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p6 lab=vss}
T {tail bias} -80 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB model=sg13_lv_nmos spiceprefix=X w=1u l=0.5u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1"}
C {lab_pin.sym} 20 -30 0 1 {name=l0_16 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l0_17 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l0_18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l0_19 sig_type=std_logic lab=vss}
T {20 uA reference} 60 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MT model=sg13_lv_nmos spiceprefix=X w=8u l=0.5u ng=4 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u m=1"}
C {lab_pin.sym} 20 130 0 1 {name=l1_22 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 160 0 0 {name=l1_23 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 190 0 1 {name=l1_24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l1_25 sig_type=std_logic lab=vss}
T {160 uA tail, eight diode copies} 60 140 0 0 0.18 0.18 {}
T {input pair} -80 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1"}
C {lab_pin.sym} 20 290 0 1 {name=l2_29 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 320 0 0 {name=l2_30 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 20 350 0 1 {name=l2_31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 320 0 1 {name=l2_32 sig_type=std_logic lab=vss}
T {switches fully on 0.3 V of CML swing} 60 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M2 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1"}
C {lab_pin.sym} 20 450 0 1 {name=l3_35 sig_type=std_logic lab=amp}
C {lab_pin.sym} -20 480 0 0 {name=l3_36 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 20 510 0 1 {name=l3_37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 480 0 1 {name=l3_38 sig_type=std_logic lab=vss}
T {switches fully on 0.3 V of CML swing} 60 460 0 0 0.18 0.18 {}
T {mirror load} -80 570 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=M3 model=sg13_lv_pmos spiceprefix=X w=3u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u m=1"}
C {lab_pin.sym} 20 670 0 1 {name=l4_42 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 640 0 0 {name=l4_43 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 610 0 1 {name=l4_44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=l4_45 sig_type=std_logic lab=vdd}
T {diode, pole well above 3.4 GHz} 60 620 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M4 model=sg13_lv_pmos spiceprefix=X w=3u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u m=1"}
C {lab_pin.sym} 20 830 0 1 {name=l5_48 sig_type=std_logic lab=amp}
C {lab_pin.sym} -20 800 0 0 {name=l5_49 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 770 0 1 {name=l5_50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l5_51 sig_type=std_logic lab=vdd}
T {pulls amp to vdd within 60 ps} 60 780 0 0 0.18 0.18 {}
T {Amp is held at vdd, not vss, because the untailed pair would otherwise conduct into it.} -80 890 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=M5 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1"}
C {lab_pin.sym} 20 990 0 1 {name=l6_55 sig_type=std_logic lab=amp}
C {lab_pin.sym} -20 960 0 0 {name=l6_56 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 930 0 1 {name=l6_57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=l6_58 sig_type=std_logic lab=vdd}
T {holds amp high so out rests low with en low} 60 940 0 0 0.18 0.18 {}
T {output inverter} -80 1050 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=M6 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u m=1"}
C {lab_pin.sym} 20 1090 0 1 {name=l7_62 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 1120 0 0 {name=l7_63 sig_type=std_logic lab=amp}
C {lab_pin.sym} 20 1150 0 1 {name=l7_64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1120 0 1 {name=l7_65 sig_type=std_logic lab=vss}
T {drives the first flip-flop clock, 15 fF} 60 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=M7 model=sg13_lv_pmos spiceprefix=X w=3u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u m=1"}
C {lab_pin.sym} 20 1310 0 1 {name=l8_68 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 1280 0 0 {name=l8_69 sig_type=std_logic lab=amp}
C {lab_pin.sym} 20 1250 0 1 {name=l8_70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1280 0 1 {name=l8_71 sig_type=std_logic lab=vdd}
T {drives the first flip-flop clock, 15 fF} 60 1260 0 0 0.18 0.18 {}
T {wire loads} -80 1370 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1440 0 0 {name=CW_in_p model=cparasitic spiceprefix=X C=5f
format="@spiceprefix@name @pinlist cparasitic C=5f"}
C {lab_pin.sym} 0 1410 0 0 {name=l9_75 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 0 1470 0 0 {name=l9_76 sig_type=std_logic lab=vss}
T {route from the second divider} 60 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 520 0 0 0 {name=CW_in_n model=cparasitic spiceprefix=X C=5f
format="@spiceprefix@name @pinlist cparasitic C=5f"}
C {lab_pin.sym} 520 -30 0 0 {name=l10_79 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 520 30 0 0 {name=l10_80 sig_type=std_logic lab=vss}
T {route from the second divider} 580 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 520 160 0 0 {name=CW_amp model=cparasitic spiceprefix=X C=2f
format="@spiceprefix@name @pinlist cparasitic C=2f"}
C {lab_pin.sym} 520 130 0 0 {name=l11_83 sig_type=std_logic lab=amp}
C {lab_pin.sym} 520 190 0 0 {name=l11_84 sig_type=std_logic lab=vss}
T {local} 580 140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 520 320 0 0 {name=CW_out model=cparasitic spiceprefix=X C=5f
format="@spiceprefix@name @pinlist cparasitic C=5f"}
C {lab_pin.sym} 520 290 0 0 {name=l12_87 sig_type=std_logic lab=out}
C {lab_pin.sym} 520 350 0 0 {name=l12_88 sig_type=std_logic lab=vss}
T {route to the first flip-flop} 580 300 0 0 0.18 0.18 {}
