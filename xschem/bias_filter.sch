v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_filter  (typed out by tools/typeset_schematic.py from leaf/bias_filter.spice)} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} -300 -200 0 0 {name=p0 lab=in}
C {iopin.sym} -300 -180 0 0 {name=p1 lab=out}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=bypass}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=en}
C {iopin.sym} -300 -120 0 0 {name=p4 lab=vss}
T {filter} -80 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 model=rhigh spiceprefix=X w=0.5u l=744u m=1
format="@spiceprefix@name @pinlist vss rhigh w=0.5u l=744u m=1 b=0"}
C {lab_pin.sym} 0 -30 0 0 {name=l0_14 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l0_15 sig_type=std_logic lab=out}
T {2.2 Mohm at tt, 1.6 Mohm at bcs} 60 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=C1 model=cap_cmim spiceprefix=X w=17u l=17u m=1
format="@spiceprefix@name @pinlist cap_cmim w=17u l=17u m=1"}
C {lab_pin.sym} 0 130 0 0 {name=l1_18 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 190 0 0 {name=l1_19 sig_type=std_logic lab=vss}
T {0.45 pF, 0.5 pF at wcs} 60 140 0 0 0.18 0.18 {}
T {bypass switch} -80 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20 290 0 1 {name=l2_23 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 320 0 0 {name=l2_24 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 20 350 0 1 {name=l2_25 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 320 0 1 {name=l2_26 sig_type=std_logic lab=vss}
T {small, mainly cancels the pmos charge} 60 300 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M2 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=2 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u"}
C {lab_pin.sym} 20 510 0 1 {name=l3_29 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 480 0 0 {name=l3_30 sig_type=std_logic lab=bypassb}
C {lab_pin.sym} 20 450 0 1 {name=l3_31 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 480 0 1 {name=l3_32 sig_type=std_logic lab=out}
T {passes 0.9 V, own well on out, wide for the ss_cold lag} 60 460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=M6 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {lab_pin.sym} 20 670 0 1 {name=l4_35 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 640 0 0 {name=l4_36 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 20 610 0 1 {name=l4_37 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 640 0 1 {name=l4_38 sig_type=std_logic lab=out}
T {half-size dummy, takes back the channel charge of XM2 at release} 60 620 0 0 0.18 0.18 {}
T {The inverter runs from en because the block has no supply pin.} -80 730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M3 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {lab_pin.sym} 20 830 0 1 {name=l5_42 sig_type=std_logic lab=bypassb}
C {lab_pin.sym} -20 800 0 0 {name=l5_43 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 20 770 0 1 {name=l5_44 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 800 0 1 {name=l5_45 sig_type=std_logic lab=en}
T {drives one gate} 60 780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=M4 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {lab_pin.sym} 20 930 0 1 {name=l6_48 sig_type=std_logic lab=bypassb}
C {lab_pin.sym} -20 960 0 0 {name=l6_49 sig_type=std_logic lab=bypass}
C {lab_pin.sym} 20 990 0 1 {name=l6_50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l6_51 sig_type=std_logic lab=vss}
T {drives one gate} 60 940 0 0 0.18 0.18 {}
T {disable pull-down} -80 1050 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=M5 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1
format="@spiceprefix@name @pinlist sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20 1150 0 1 {name=l7_55 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1120 0 0 {name=l7_56 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1090 0 1 {name=l7_57 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 1120 0 1 {name=l7_58 sig_type=std_logic lab=out}
T {pulls out to a threshold, XR1 does the rest} 60 1100 0 0 0.18 0.18 {}
