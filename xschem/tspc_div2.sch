v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_div2  (typed out by tools/typeset_schematic.py from leaf/tspc_div2.spice)} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} -300 -200 0 0 {name=p0 lab=ck}
C {iopin.sym} -300 -180 0 0 {name=p1 lab=q}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=en}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -120 0 0 {name=p4 lab=vss}
T {first stage} -80 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 model=sg13_lv_pmos spiceprefix=X w=1.5u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u m=1"}
C {lab_pin.sym} 20 30 0 1 {name=l0_14 sig_type=std_logic lab=stack}
C {lab_pin.sym} -20 0 0 0 {name=l0_15 sig_type=std_logic lab=state}
C {lab_pin.sym} 20 -30 0 1 {name=l0_16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l0_17 sig_type=std_logic lab=vdd}
T {input gate, sized with the clock gate in series} 60 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M2 model=sg13_lv_pmos spiceprefix=X w=1.5u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u m=1"}
C {lab_pin.sym} 20 190 0 1 {name=l1_20 sig_type=std_logic lab=latch}
C {lab_pin.sym} -20 160 0 0 {name=l1_21 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 130 0 1 {name=l1_22 sig_type=std_logic lab=stack}
C {lab_pin.sym} 20 160 0 1 {name=l1_23 sig_type=std_logic lab=vdd}
T {clock gate of the first stage} 60 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=0.75u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u m=1"}
C {lab_pin.sym} 20 290 0 1 {name=l2_26 sig_type=std_logic lab=latch}
C {lab_pin.sym} -20 320 0 0 {name=l2_27 sig_type=std_logic lab=state}
C {lab_pin.sym} 20 350 0 1 {name=l2_28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l2_29 sig_type=std_logic lab=vss}
T {pull-down of the first stage} 60 300 0 0 0.18 0.18 {}
T {second stage} -80 410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M4 model=sg13_lv_pmos spiceprefix=X w=1.5u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u m=1"}
C {lab_pin.sym} 20 510 0 1 {name=l3_33 sig_type=std_logic lab=precharge}
C {lab_pin.sym} -20 480 0 0 {name=l3_34 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 450 0 1 {name=l3_35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l3_36 sig_type=std_logic lab=vdd}
T {precharge while ck is low} 60 460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=M5 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1"}
C {lab_pin.sym} 20 610 0 1 {name=l4_39 sig_type=std_logic lab=precharge}
C {lab_pin.sym} -20 640 0 0 {name=l4_40 sig_type=std_logic lab=latch}
C {lab_pin.sym} 20 670 0 1 {name=l4_41 sig_type=std_logic lab=foot}
C {lab_pin.sym} 20 640 0 1 {name=l4_42 sig_type=std_logic lab=vss}
T {evaluate, two in series} 60 620 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M6 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1"}
C {lab_pin.sym} 20 770 0 1 {name=l5_45 sig_type=std_logic lab=foot}
C {lab_pin.sym} -20 800 0 0 {name=l5_46 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 830 0 1 {name=l5_47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l5_48 sig_type=std_logic lab=vss}
T {evaluate, two in series} 60 780 0 0 0.18 0.18 {}
T {third stage} -80 890 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=M7 model=sg13_lv_pmos spiceprefix=X w=1.5u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u m=1"}
C {lab_pin.sym} 20 990 0 1 {name=l6_52 sig_type=std_logic lab=state}
C {lab_pin.sym} -20 960 0 0 {name=l6_53 sig_type=std_logic lab=precharge}
C {lab_pin.sym} 20 930 0 1 {name=l6_54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=l6_55 sig_type=std_logic lab=vdd}
T {pull-up of the output stage} 60 940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=M8 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1"}
C {lab_pin.sym} 20 1090 0 1 {name=l7_58 sig_type=std_logic lab=state}
C {lab_pin.sym} -20 1120 0 0 {name=l7_59 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 1150 0 1 {name=l7_60 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 1120 0 1 {name=l7_61 sig_type=std_logic lab=vss}
T {pull-down, two in series} 60 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=M9 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1"}
C {lab_pin.sym} 20 1250 0 1 {name=l8_64 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 1280 0 0 {name=l8_65 sig_type=std_logic lab=precharge}
C {lab_pin.sym} 20 1310 0 1 {name=l8_66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1280 0 1 {name=l8_67 sig_type=std_logic lab=vss}
T {pull-down, two in series} 60 1260 0 0 0.18 0.18 {}
T {With en low and ck resting low every stage but the last is static, so the last is held high here.} -80 1370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=M10 model=sg13_lv_pmos spiceprefix=X w=0.3u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1"}
C {lab_pin.sym} 20 1470 0 1 {name=l9_71 sig_type=std_logic lab=state}
C {lab_pin.sym} -20 1440 0 0 {name=l9_72 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1410 0 1 {name=l9_73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1440 0 1 {name=l9_74 sig_type=std_logic lab=vdd}
T {weak, meets no opposing device in standby} 60 1420 0 0 0.18 0.18 {}
T {output inverter} 440 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M11 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1"}
C {lab_pin.sym} 540 -30 0 1 {name=l10_78 sig_type=std_logic lab=q}
C {lab_pin.sym} 500 0 0 0 {name=l10_79 sig_type=std_logic lab=state}
C {lab_pin.sym} 540 30 0 1 {name=l10_80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l10_81 sig_type=std_logic lab=vss}
T {drives the next clock or the logic, 20 fF} 580 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 160 0 0 {name=M12 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1"}
C {lab_pin.sym} 540 190 0 1 {name=l11_84 sig_type=std_logic lab=q}
C {lab_pin.sym} 500 160 0 0 {name=l11_85 sig_type=std_logic lab=state}
C {lab_pin.sym} 540 130 0 1 {name=l11_86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 160 0 1 {name=l11_87 sig_type=std_logic lab=vdd}
T {drives the next clock or the logic, 20 fF} 580 140 0 0 0.18 0.18 {}
T {wire loads} 440 250 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 520 320 0 0 {name=CW_ck model=cparasitic spiceprefix=X C=3f
format="@spiceprefix@name @pinlist cparasitic C=3f"}
C {lab_pin.sym} 520 290 0 0 {name=l12_91 sig_type=std_logic lab=ck}
C {lab_pin.sym} 520 350 0 0 {name=l12_92 sig_type=std_logic lab=vss}
T {clock input route} 580 300 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 520 480 0 0 {name=CW_latch model=cparasitic spiceprefix=X C=1f
format="@spiceprefix@name @pinlist cparasitic C=1f"}
C {lab_pin.sym} 520 450 0 0 {name=l13_95 sig_type=std_logic lab=latch}
C {lab_pin.sym} 520 510 0 0 {name=l13_96 sig_type=std_logic lab=vss}
T {local} 580 460 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 520 640 0 0 {name=CW_precharge model=cparasitic spiceprefix=X C=1f
format="@spiceprefix@name @pinlist cparasitic C=1f"}
C {lab_pin.sym} 520 610 0 0 {name=l14_99 sig_type=std_logic lab=precharge}
C {lab_pin.sym} 520 670 0 0 {name=l14_100 sig_type=std_logic lab=vss}
T {local} 580 620 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 520 800 0 0 {name=CW_state model=cparasitic spiceprefix=X C=1f
format="@spiceprefix@name @pinlist cparasitic C=1f"}
C {lab_pin.sym} 520 770 0 0 {name=l15_103 sig_type=std_logic lab=state}
C {lab_pin.sym} 520 830 0 0 {name=l15_104 sig_type=std_logic lab=vss}
T {local} 580 780 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 520 960 0 0 {name=CW_q model=cparasitic spiceprefix=X C=5f
format="@spiceprefix@name @pinlist cparasitic C=5f"}
C {lab_pin.sym} 520 930 0 0 {name=l16_107 sig_type=std_logic lab=q}
C {lab_pin.sym} 520 990 0 0 {name=l16_108 sig_type=std_logic lab=vss}
T {route to the next stage} 580 940 0 0 0.18 0.18 {}
