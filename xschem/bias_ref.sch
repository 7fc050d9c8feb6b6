v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_ref  (typed out by tools/typeset_schematic.py from leaf/bias_ref.spice)} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} -300 -200 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p1 lab=vss}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=en}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=bypass}
C {iopin.sym} -300 -120 0 0 {name=p4 lab=vbias_raw}
C {iopin.sym} -300 -100 0 0 {name=p5 lab=ibias_buf}
C {iopin.sym} -300 -80 0 0 {name=p6 lab=ibias_div1}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=ibias_div2}
C {iopin.sym} -300 -40 0 0 {name=p8 lab=ibias_conv}
T {enable and bypass inverters} -80 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {lab_pin.sym} 20 -30 0 1 {name=l0_18 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l0_19 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l0_20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l0_21 sig_type=std_logic lab=vss}
T {drives three small gates} 60 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MI2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20 190 0 1 {name=l1_24 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 160 0 0 {name=l1_25 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 130 0 1 {name=l1_26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 160 0 1 {name=l1_27 sig_type=std_logic lab=vdd}
T {twice the nmos for mobility} 60 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MI3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {lab_pin.sym} 20 290 0 1 {name=l2_30 sig_type=std_logic lab=bypassb}
C {lab_pin.sym} -20 320 0 0 {name=l2_31 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 20 350 0 1 {name=l2_32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l2_33 sig_type=std_logic lab=vss}
T {drives one switch gate} 60 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MI4 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20 510 0 1 {name=l3_36 sig_type=std_logic lab=bypassb}
C {lab_pin.sym} -20 480 0 0 {name=l3_37 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 20 450 0 1 {name=l3_38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l3_39 sig_type=std_logic lab=vdd}
T {twice the nmos for mobility} 60 460 0 0 0.18 0.18 {}
T {beta multiplier core} -80 570 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MN1 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {lab_pin.sym} 20 610 0 1 {name=l4_43 sig_type=std_logic lab=vn}
C {lab_pin.sym} -20 640 0 0 {name=l4_44 sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 670 0 1 {name=l4_45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 640 0 1 {name=l4_46 sig_type=std_logic lab=vss}
T {unit diode, long enough to match} 60 620 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN2 model=sg13_lv_nmos spiceprefix=X w=8u l=0.5u ng=4 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=8u l=0.5u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u"}
C {lab_pin.sym} 20 770 0 1 {name=l5_49 sig_type=std_logic lab=vp}
C {lab_pin.sym} -20 800 0 0 {name=l5_50 sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 830 0 1 {name=l5_51 sig_type=std_logic lab=ns}
C {lab_pin.sym} 20 800 0 1 {name=l5_52 sig_type=std_logic lab=vss}
T {four units, gm set by XR1} 60 780 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=R1 model=rppd spiceprefix=X w=1u l=20u m=1
format="@spiceprefix@name @pinlist vss rppd w=1u l=20u m=1 b=0"}
C {lab_pin.sym} 0 930 0 0 {name=l6_55 sig_type=std_logic lab=ns}
C {lab_pin.sym} 0 990 0 0 {name=l6_56 sig_type=std_logic lab=vss}
T {5.2 kohm, 20 uA per branch at tt} 60 940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MP1 model=sg13_lv_pmos spiceprefix=X w=36u l=0.4u ng=24 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=36u l=0.4u ng=24 m=1"}
C {lab_pin.sym} 20 1150 0 1 {name=l7_59 sig_type=std_logic lab=vn}
C {lab_pin.sym} -20 1120 0 0 {name=l7_60 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 1090 0 1 {name=l7_61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1120 0 1 {name=l7_62 sig_type=std_logic lab=vdd}
T {unit mirror, 20 uA, wide for a low Vdsat so the replica feed keeps its headroom at 1.08 V} 60 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MP2 model=sg13_lv_pmos spiceprefix=X w=36u l=0.4u ng=24 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=36u l=0.4u ng=24 m=1"}
C {lab_pin.sym} 20 1310 0 1 {name=l8_65 sig_type=std_logic lab=vp}
C {lab_pin.sym} -20 1280 0 0 {name=l8_66 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 1250 0 1 {name=l8_67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1280 0 1 {name=l8_68 sig_type=std_logic lab=vdd}
T {unit mirror diode} 60 1260 0 0 0.18 0.18 {}
T {output mirrors} -80 1370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MO1 model=sg13_lv_pmos spiceprefix=X w=36u l=0.4u ng=24 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=36u l=0.4u ng=24 m=1"}
C {lab_pin.sym} 20 1470 0 1 {name=l9_72 sig_type=std_logic lab=ibias_buf}
C {lab_pin.sym} -20 1440 0 0 {name=l9_73 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 1410 0 1 {name=l9_74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1440 0 1 {name=l9_75 sig_type=std_logic lab=vdd}
T {one unit, 20 uA} 60 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MO2 model=sg13_lv_pmos spiceprefix=X w=36u l=0.4u ng=24 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=36u l=0.4u ng=24 m=1"}
C {lab_pin.sym} 540 30 0 1 {name=l10_78 sig_type=std_logic lab=ibias_div1}
C {lab_pin.sym} 500 0 0 0 {name=l10_79 sig_type=std_logic lab=vp}
C {lab_pin.sym} 540 -30 0 1 {name=l10_80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l10_81 sig_type=std_logic lab=vdd}
T {one unit, 20 uA} 580 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 160 0 0 {name=MO3 model=sg13_lv_pmos spiceprefix=X w=36u l=0.4u ng=24 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=36u l=0.4u ng=24 m=1"}
C {lab_pin.sym} 540 190 0 1 {name=l11_84 sig_type=std_logic lab=ibias_div2}
C {lab_pin.sym} 500 160 0 0 {name=l11_85 sig_type=std_logic lab=vp}
C {lab_pin.sym} 540 130 0 1 {name=l11_86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 160 0 1 {name=l11_87 sig_type=std_logic lab=vdd}
T {one unit, 20 uA} 580 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 320 0 0 {name=MO4 model=sg13_lv_pmos spiceprefix=X w=36u l=0.4u ng=24 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=36u l=0.4u ng=24 m=1"}
C {lab_pin.sym} 540 350 0 1 {name=l12_90 sig_type=std_logic lab=ibias_conv}
C {lab_pin.sym} 500 320 0 0 {name=l12_91 sig_type=std_logic lab=vp}
C {lab_pin.sym} 540 290 0 1 {name=l12_92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 320 0 1 {name=l12_93 sig_type=std_logic lab=vdd}
T {one unit, 20 uA} 580 300 0 0 0.18 0.18 {}
T {core replica} 440 410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 480 0 0 {name=MR1 model=sg13_lv_pmos spiceprefix=X w=54u l=0.4u ng=36 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=54u l=0.4u ng=36 m=1"}
C {lab_pin.sym} 540 510 0 1 {name=l13_97 sig_type=std_logic lab=vbias_raw}
C {lab_pin.sym} 500 480 0 0 {name=l13_98 sig_type=std_logic lab=vp}
C {lab_pin.sym} 540 450 0 1 {name=l13_99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 480 0 1 {name=l13_100 sig_type=std_logic lab=vdd}
T {1.5 units, 30 uA, Vds 95 mV above Vdsat at ss_hot} 580 460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 640 0 0 {name=MR2 model=sg13_lv_nmos spiceprefix=X w=0.8u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u"}
C {lab_pin.sym} 540 610 0 1 {name=l14_103 sig_type=std_logic lab=vbias_raw}
C {lab_pin.sym} 500 640 0 0 {name=l14_104 sig_type=std_logic lab=vbias_raw}
C {lab_pin.sym} 540 670 0 1 {name=l14_105 sig_type=std_logic lab=rs}
C {lab_pin.sym} 540 640 0 1 {name=l14_106 sig_type=std_logic lab=vss}
T {core device over 50} 580 620 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 520 800 0 0 {name=R2 model=rhigh spiceprefix=X w=1u l=2.1u m=1
format="@spiceprefix@name @pinlist vss rhigh w=1u l=2.1u m=1 b=0"}
C {lab_pin.sym} 520 770 0 0 {name=l15_109 sig_type=std_logic lab=rs}
C {lab_pin.sym} 520 830 0 0 {name=l15_110 sig_type=std_logic lab=rf}
T {3.8 kohm, rhigh against the rppd rdeg, so its -2300 ppm/K and wider spread lift the core current at slow and cold} 580 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 960 0 0 {name=MR3 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u"}
C {lab_pin.sym} 540 930 0 1 {name=l16_113 sig_type=std_logic lab=rf}
C {lab_pin.sym} 500 960 0 0 {name=l16_114 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 990 0 1 {name=l16_115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 960 0 1 {name=l16_116 sig_type=std_logic lab=vss}
T {foot, same density as XMW4} 580 940 0 0 0.18 0.18 {}
T {wake leg} 440 1050 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1120 0 0 {name=MW1 model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=2 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u"}
C {lab_pin.sym} 540 1090 0 1 {name=l17_120 sig_type=std_logic lab=wg}
C {lab_pin.sym} 500 1120 0 0 {name=l17_121 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 540 1150 0 1 {name=l17_122 sig_type=std_logic lab=vp}
C {lab_pin.sym} 540 1120 0 1 {name=l17_123 sig_type=std_logic lab=vss}
T {gate switch, wide because both halves are weak at mid-rail} 580 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1280 0 0 {name=MW5 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u"}
C {lab_pin.sym} 540 1310 0 1 {name=l18_126 sig_type=std_logic lab=wg}
C {lab_pin.sym} 500 1280 0 0 {name=l18_127 sig_type=std_logic lab=bypassb}
C {lab_pin.sym} 540 1250 0 1 {name=l18_128 sig_type=std_logic lab=vp}
C {lab_pin.sym} 540 1280 0 1 {name=l18_129 sig_type=std_logic lab=vdd}
T {gate switch, no series drop in the feed} 580 1260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1440 0 0 {name=MW6 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 540 1470 0 1 {name=l19_132 sig_type=std_logic lab=wg}
C {lab_pin.sym} 500 1440 0 0 {name=l19_133 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 540 1410 0 1 {name=l19_134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1440 0 1 {name=l19_135 sig_type=std_logic lab=vdd}
T {feed off outside the bypass} 580 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MW2 model=sg13_lv_pmos spiceprefix=X w=162u l=0.4u ng=108 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=162u l=0.4u ng=108 m=1"}
C {lab_pin.sym} 1060 30 0 1 {name=l20_138 sig_type=std_logic lab=vbias_raw}
C {lab_pin.sym} 1020 0 0 0 {name=l20_139 sig_type=std_logic lab=wg}
C {lab_pin.sym} 1060 -30 0 1 {name=l20_140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l20_141 sig_type=std_logic lab=vdd}
T {4.5 units, 90 uA} 1100 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 160 0 0 {name=MW3 model=sg13_lv_nmos spiceprefix=X w=2.4u l=0.13u ng=3 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=2.4u l=0.13u ng=3 m=1 as=0.576p ad=0.576p ps=4.64u pd=4.64u"}
C {lab_pin.sym} 1060 130 0 1 {name=l21_144 sig_type=std_logic lab=vbias_raw}
C {lab_pin.sym} 1020 160 0 0 {name=l21_145 sig_type=std_logic lab=vbias_raw}
C {lab_pin.sym} 1060 190 0 1 {name=l21_146 sig_type=std_logic lab=ws}
C {lab_pin.sym} 1060 160 0 1 {name=l21_147 sig_type=std_logic lab=vss}
T {three replicas in parallel} 1100 140 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1040 320 0 0 {name=R3a model=rhigh spiceprefix=X w=1u l=2.1u m=1
format="@spiceprefix@name @pinlist vss rhigh w=1u l=2.1u m=1 b=0"}
C {lab_pin.sym} 1040 290 0 0 {name=l22_150 sig_type=std_logic lab=ws}
C {lab_pin.sym} 1040 350 0 0 {name=l22_151 sig_type=std_logic lab=wf}
T {a copy of XR2, one of three in parallel} 1100 300 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1040 480 0 0 {name=R3b model=rhigh spiceprefix=X w=1u l=2.1u m=1
format="@spiceprefix@name @pinlist vss rhigh w=1u l=2.1u m=1 b=0"}
C {lab_pin.sym} 1040 450 0 0 {name=l23_154 sig_type=std_logic lab=ws}
C {lab_pin.sym} 1040 510 0 0 {name=l23_155 sig_type=std_logic lab=wf}
T {a copy of XR2, two of three in parallel} 1100 460 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1040 640 0 0 {name=R3c model=rhigh spiceprefix=X w=1u l=2.1u m=1
format="@spiceprefix@name @pinlist vss rhigh w=1u l=2.1u m=1 b=0"}
C {lab_pin.sym} 1040 610 0 0 {name=l24_158 sig_type=std_logic lab=ws}
C {lab_pin.sym} 1040 670 0 0 {name=l24_159 sig_type=std_logic lab=wf}
T {a copy of XR2, three of three in parallel} 1100 620 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MW4 model=sg13_lv_nmos spiceprefix=X w=12u l=0.13u ng=6 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=12u l=0.13u ng=6 m=1 as=2.88p ad=2.28p ps=18.88u pd=14.28u"}
C {lab_pin.sym} 1060 770 0 1 {name=l25_162 sig_type=std_logic lab=wf}
C {lab_pin.sym} 1020 800 0 0 {name=l25_163 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 1060 830 0 1 {name=l25_164 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 800 0 1 {name=l25_165 sig_type=std_logic lab=vss}
T {foot, three times XMR3} 1100 780 0 0 0.18 0.18 {}
T {enable pulls} 960 890 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 960 0 0 {name=ME1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1060 990 0 1 {name=l26_169 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1020 960 0 0 {name=l26_170 sig_type=std_logic lab=en}
C {lab_pin.sym} 1060 930 0 1 {name=l26_171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 960 0 1 {name=l26_172 sig_type=std_logic lab=vdd}
T {mirror gates to vdd} 1100 940 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1120 0 0 {name=ME2 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1060 1090 0 1 {name=l27_175 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1020 1120 0 0 {name=l27_176 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1060 1150 0 1 {name=l27_177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1120 0 1 {name=l27_178 sig_type=std_logic lab=vss}
T {core gates to vss} 1100 1100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1280 0 0 {name=ME3 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1060 1250 0 1 {name=l28_181 sig_type=std_logic lab=vbias_raw}
C {lab_pin.sym} 1020 1280 0 0 {name=l28_182 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1060 1310 0 1 {name=l28_183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1280 0 1 {name=l28_184 sig_type=std_logic lab=vss}
T {bias output to vss} 1100 1260 0 0 0.18 0.18 {}
T {start-up} 960 1370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1440 0 0 {name=MS1 model=sg13_lv_pmos spiceprefix=X w=0.15u l=4u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {lab_pin.sym} 1060 1470 0 1 {name=l29_188 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1020 1440 0 0 {name=l29_189 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1060 1410 0 1 {name=l29_190 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1440 0 1 {name=l29_191 sig_type=std_logic lab=vdd}
T {weak pull-up, well under 1 uA} 1100 1420 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MS2 model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1580 -30 0 1 {name=l30_194 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1540 0 0 0 {name=l30_195 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1580 30 0 1 {name=l30_196 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l30_197 sig_type=std_logic lab=vss}
T {sense, a copy of XMN1, sinks the branch current once vn rises} 1620 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 160 0 0 {name=MS3 model=sg13_lv_nmos spiceprefix=X w=0.15u l=2u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=0.15u l=2u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {lab_pin.sym} 1580 130 0 1 {name=l31_200 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1540 160 0 0 {name=l31_201 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1580 190 0 1 {name=l31_202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 160 0 1 {name=l31_203 sig_type=std_logic lab=vss}
T {weak, holds the kick off while disabled and leaves the en edge to XCS1} 1620 140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 320 0 0 {name=MS4 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=2 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u"}
C {lab_pin.sym} 1580 290 0 1 {name=l32_206 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1540 320 0 0 {name=l32_207 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1580 350 0 1 {name=l32_208 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 320 0 1 {name=l32_209 sig_type=std_logic lab=vss}
T {kick, pulls the mirror gates down} 1620 300 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1560 480 0 0 {name=CS1 model=cap_cmim spiceprefix=X w=4u l=4u m=1
format="@spiceprefix@name @pinlist cap_cmim w=4u l=4u m=1"}
C {lab_pin.sym} 1560 450 0 0 {name=l33_212 sig_type=std_logic lab=en}
C {lab_pin.sym} 1560 510 0 0 {name=l33_213 sig_type=std_logic lab=kick}
T {25 fF, lifts the kick on the en edge} 1620 460 0 0 0.18 0.18 {}
