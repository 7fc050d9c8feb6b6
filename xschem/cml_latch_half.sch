v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
cml_latch_half.sch  Tail-less CML latch for the 5 GHz stage
------------------------------------------------------------------------------} 0 -940 0 0 0.4 0.4 {}
T {clock bias} 120 -780 0 0 0.4 0.4 {}
T {clock coupling} 500 -780 0 0 0.4 0.4 {}
T {loads and tracking pair} 880 -780 0 0 0.4 0.4 {}
T {holding pair} 1360 -780 0 0 0.4 0.4 {}
T {clock switches} 1040 -40 0 0 0.3 0.3 {}
T {MB: 10 uA at 25 uA/um, a low
clock switch overdrive keeps
its Vds above Vdsat at 1.08
V} 100 60 0 0 0.2 0.2 {}
T {RB1, RB2: 6.8 kohm clock bias, 0.3 ns
settling with the coupling
cap} 340 60 0 0 0.2 0.2 {}
T {C1, C2: 45 fF, four times the clock
gate} 560 60 0 0 0.2 0.2 {}
T {CW_ck_p, CW_ck_n: clock route} 780 60 0 0 0.2 0.2 {}
T {CW_clk_p, CW_clk_n: gate strap} 780 200 0 0 0.2 0.2 {}
T {R1, R2: 2 kohm, same drop and hold
gain as the 10 GHz stage,
2.5 GHz out needs no more
bandwidth} 1000 60 0 0 0.2 0.2 {}
T {MD1, MD2: wide for low Vgs, keeps the
clock switch saturated} 1220 60 0 0 0.2 0.2 {}
T {MH1, MH2: width of the tracking pair,
locks on the small first-
stage swing} 1440 60 0 0 0.2 0.2 {}
T {MC1, MC2: 0.16 mA at bias, widened
with the lower density, no
tail so the stack fits 1.08
V} 1660 60 0 0 0.2 0.2 {}
T {CW_q_p, CW_q_n: route to the next latch} 1880 60 0 0 0.2 0.2 {}
T {CW_track, CW_hold: common source} 1880 200 0 0 0.2 0.2 {}

N 0 -600 80 -600 {}
N 0 -640 80 -640 {}
N 1800 -640 1880 -640 {}
N 1800 -600 1880 -600 {}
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
N 1000 -620 1000 -700 {}
N 1000 -560 1000 -450 {}
N 1000 -450 1000 -330 {}
N 1000 -450 940 -450 {}
N 1160 -620 1160 -700 {}
N 1160 -560 1160 -450 {}
N 1160 -450 1160 -330 {}
N 1160 -450 1220 -450 {}
N 960 -300 920 -300 {}
N 1200 -300 1240 -300 {}
N 1000 -300 1040 -300 {}
N 1160 -300 1120 -300 {}
N 1000 -270 1000 -220 {}
N 1000 -220 1080 -220 {}
N 1080 -220 1160 -220 {}
N 1160 -220 1160 -270 {}
N 1160 -220 1240 -220 {}
N 1380 -300 1340 -300 {}
N 1620 -300 1660 -300 {}
N 1420 -300 1460 -300 {}
N 1580 -300 1540 -300 {}
N 1420 -330 1420 -400 {}
N 1580 -330 1580 -400 {}
N 1420 -270 1420 -220 {}
N 1420 -220 1500 -220 {}
N 1500 -220 1580 -220 {}
N 1580 -220 1580 -270 {}
N 1580 -220 1660 -220 {}
N 1080 -150 1080 -220 {}
N 1080 -90 1080 0 {}
N 1080 -120 1120 -120 {}
N 1120 -120 1120 0 {}
N 1040 -120 1000 -120 {}
N 1500 -150 1500 -220 {}
N 1500 -90 1500 0 {}
N 1500 -120 1540 -120 {}
N 1540 -120 1540 0 {}
N 1460 -120 1420 -120 {}
N 0 -700 1000 -700 {}
N 1000 -700 1160 -700 {}
N 1160 -700 1800 -700 {}
N 0 0 220 0 {}
N 220 0 260 0 {}
N 260 0 1080 0 {}
N 1080 0 1120 0 {}
N 1120 0 1500 0 {}
N 1500 0 1540 0 {}
N 1540 0 1800 0 {}

C {iopin.sym} 0 -600 0 1 {name=p1 lab=d_p}
C {iopin.sym} 0 -640 0 1 {name=p2 lab=d_n}
C {iopin.sym} 0 -400 0 1 {name=p3 lab=ck_p}
C {iopin.sym} 0 -460 0 1 {name=p4 lab=ck_n}
C {iopin.sym} 1880 -640 0 0 {name=p5 lab=q_p}
C {iopin.sym} 1880 -600 0 0 {name=p6 lab=q_n}
C {iopin.sym} 0 -200 0 1 {name=p7 lab=ibias}
C {iopin.sym} 0 -700 0 1 {name=p8 lab=vdd}
C {iopin.sym} 0 0 0 1 {name=p9 lab=vss}
C {lab_pin.sym} 80 -600 0 1 {name=l1 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 80 -640 0 1 {name=l2 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 1800 -640 0 0 {name=l3 sig_type=std_logic lab=q_p}
C {lab_pin.sym} 1800 -600 0 0 {name=l4 sig_type=std_logic lab=q_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 360 -270 2 0 {name=RB1 model=rhigh w=0.5u l=2u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 360 -340 0 0 {name=l5 sig_type=std_logic lab=clk_p}
C {sg13g2_pr/rhigh.sym} 440 -270 2 0 {name=RB2 model=rhigh w=0.5u l=2u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 440 -340 0 0 {name=l6 sig_type=std_logic lab=clk_n}
C {sg13g2_pr/cap_cmim.sym} 600 -370 0 0 {name=C1 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -300 0 0 {name=l7 sig_type=std_logic lab=clk_p}
C {sg13g2_pr/cap_cmim.sym} 700 -430 0 0 {name=C2 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -300 0 0 {name=l8 sig_type=std_logic lab=clk_n}
C {sg13g2_pr/cap_cpara.sym} 520 -370 0 0 {name=CW_ck_p model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 520 -340 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 660 -430 0 0 {name=CW_ck_n model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 660 -400 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 -270 0 0 {name=CW_clk_p model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 -240 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 -270 0 0 {name=CW_clk_n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 700 -240 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1000 -590 0 0 {name=R2 model=rppd w=1u l=7.6u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 940 -450 0 0 {name=l13 sig_type=std_logic lab=q_n}
C {sg13g2_pr/cap_cpara.sym} 940 -420 0 0 {name=CW_q_n model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 940 -390 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1160 -590 0 0 {name=R1 model=rppd w=1u l=7.6u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 1220 -450 0 1 {name=l15 sig_type=std_logic lab=q_p}
C {sg13g2_pr/cap_cpara.sym} 1220 -420 0 0 {name=CW_q_p model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1220 -390 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -300 0 0 {name=MD1 l=0.13u w=3.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -300 0 1 {name=MD2 l=0.13u w=3.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -300 0 0 {name=l17 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 1240 -300 0 1 {name=l18 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 1040 -300 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -300 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 -190 0 0 {name=CW_track model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1240 -220 0 1 {name=l21 sig_type=std_logic lab=track}
C {lab_pin.sym} 1240 -160 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=MH1 l=0.13u w=3.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 1 {name=MH2 l=0.13u w=3.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -300 0 0 {name=l23 sig_type=std_logic lab=q_p}
C {lab_pin.sym} 1660 -300 0 1 {name=l24 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1460 -300 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 -300 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -400 0 0 {name=l27 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1580 -400 0 1 {name=l28 sig_type=std_logic lab=q_p}
C {sg13g2_pr/cap_cpara.sym} 1660 -190 0 0 {name=CW_hold model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1660 -220 0 1 {name=l29 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1660 -160 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -120 0 0 {name=MC1 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -120 0 0 {name=l31 sig_type=std_logic lab=clk_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -120 0 0 {name=MC2 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -120 0 0 {name=l32 sig_type=std_logic lab=clk_n}
