v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
vctrl_hold.sch  Bandgap-type 0.6 V hold reference with pin switches
------------------------------------------------------------------------------} -1640 -1120 0 0 0.4 0.4 {}
T {enable and hold inverters} -1500 -960 0 0 0.4 0.4 {}
T {start-up and enable pulls} -960 -960 0 0 0.4 0.4 {}
T {mirror, forcing pair and bipolar pair} 60 -960 0 0 0.4 0.4 {}
T {output divider} 1340 -960 0 0 0.4 0.4 {}
T {hold switches} 1820 -960 0 0 0.4 0.4 {}
T {Q2 to Q9 form one instance list. A bracketed range is avoided
because the kit's pnpMPA format is evaluated by tcl.} 1060 40 0 0 0.2 0.2 {}

N -1640 -880 2460 -880 {}
N -1640 0 2460 0 {}

N -1420 -830 -1420 -880 {}
N -1420 -800 -1380 -800 {}
N -1380 -800 -1380 -880 {}
N -1420 -770 -1420 -150 {}
N -1460 -800 -1480 -800 {}
N -1480 -800 -1480 -120 {}
N -1480 -120 -1460 -120 {}
N -1420 -90 -1420 0 {}
N -1420 -120 -1380 -120 {}
N -1380 -120 -1380 0 {}
N -1640 -460 -1480 -460 {}
N -1420 -460 -1340 -460 {}

N -1140 -830 -1140 -880 {}
N -1140 -800 -1100 -800 {}
N -1100 -800 -1100 -880 {}
N -1140 -770 -1140 -150 {}
N -1180 -800 -1200 -800 {}
N -1200 -800 -1200 -120 {}
N -1200 -120 -1180 -120 {}
N -1140 -90 -1140 0 {}
N -1140 -120 -1100 -120 {}
N -1100 -120 -1100 0 {}
N -1260 -400 -1200 -400 {}
N -1140 -460 -1060 -460 {}

N -880 -830 -880 -880 {}
N -880 -800 -840 -800 {}
N -840 -800 -840 -880 {}
N -920 -800 -940 -800 {}
N -940 -800 -940 -680 {}
N -880 -770 -880 -200 {}
N -620 -830 -620 -880 {}
N -620 -800 -580 -800 {}
N -580 -800 -580 -880 {}
N -620 -770 -620 -680 {}
N -400 -830 -400 -880 {}
N -400 -800 -440 -800 {}
N -440 -800 -440 -880 {}
N -360 -800 -340 -800 {}
N -340 -800 -340 -740 {}
N -400 -770 -400 -680 {}
N -940 -680 -400 -680 {}
N -540 -150 -540 -680 {}
N -540 -90 -540 0 {}
N -540 -120 -500 -120 {}
N -500 -120 -500 0 {}
N -120 -830 -120 -880 {}
N -120 -800 -80 -800 {}
N -80 -800 -80 -880 {}
N -120 -770 -120 -740 {}
N -160 -150 -160 -200 {}
N -160 -90 -160 0 {}
N -160 -120 -120 -120 {}
N -120 -120 -120 0 {}

N -340 -740 -120 -740 {}
N -120 -740 80 -740 {}
N 80 -740 140 -740 {}
N 140 -740 600 -740 {}
N 600 -740 840 -740 {}
N 840 -740 1320 -740 {}
N 1320 -740 1560 -740 {}

N 140 -830 140 -880 {}
N 140 -800 180 -800 {}
N 180 -800 180 -880 {}
N 100 -800 80 -800 {}
N 80 -800 80 -740 {}
N 140 -770 140 -150 {}
N 140 -90 140 0 {}
N 140 -120 100 -120 {}
N 100 -120 100 0 {}
N 180 -120 200 -120 {}
N 200 -120 200 -200 {}
N -880 -200 660 -200 {}

N 660 -830 660 -880 {}
N 660 -800 700 -800 {}
N 700 -800 700 -880 {}
N 620 -800 600 -800 {}
N 600 -800 600 -740 {}
N 660 -770 660 -650 {}
N 660 -620 620 -620 {}
N 620 -620 620 -680 {}
N 620 -680 660 -680 {}
N 660 -590 660 -150 {}
N 660 -200 720 -200 {}
N 720 -200 720 -120 {}
N 660 -90 660 0 {}
N 660 -120 620 -120 {}
N 620 -120 620 0 {}
N 660 -710 400 -710 {}
N 400 -710 400 -150 {}
N 400 -90 400 0 {}
N 360 -120 360 -60 {}
N 360 -60 400 -60 {}

N 900 -830 900 -880 {}
N 900 -800 940 -800 {}
N 940 -800 940 -880 {}
N 860 -800 840 -800 {}
N 840 -800 840 -740 {}
N 900 -770 900 -650 {}
N 900 -620 940 -620 {}
N 940 -620 940 -680 {}
N 940 -680 900 -680 {}
N 900 -590 900 -150 {}
N 900 -560 840 -560 {}
N 840 -560 840 -620 {}
N 900 -90 900 0 {}
N 900 -120 940 -120 {}
N 940 -120 940 0 {}
N 700 -620 860 -620 {}
N 700 -120 860 -120 {}

N 900 -710 1160 -710 {}
N 1160 -710 1160 -450 {}
N 1160 -390 1160 -150 {}
N 1160 -90 1160 0 {}
N 1120 -120 1120 -60 {}
N 1120 -60 1160 -60 {}

N 1380 -830 1380 -880 {}
N 1380 -800 1420 -800 {}
N 1420 -800 1420 -880 {}
N 1340 -800 1320 -800 {}
N 1320 -800 1320 -740 {}
N 1380 -770 1380 -330 {}
N 1380 -270 1380 0 {}
N 1470 -480 1380 -480 {}
N 1470 -420 1470 -380 {}
N 1470 -380 1620 -380 {}
N 1620 -830 1620 -880 {}
N 1620 -800 1660 -800 {}
N 1660 -800 1660 -880 {}
N 1580 -800 1560 -800 {}
N 1560 -800 1560 -740 {}
N 1620 -770 1620 -150 {}
N 1620 -90 1620 0 {}
N 1580 -120 1580 -60 {}
N 1580 -60 1620 -60 {}
N 1380 -600 1840 -600 {}

N 1960 -590 1960 -490 {}
N 1960 -650 1960 -670 {}
N 1960 -670 1840 -670 {}
N 1840 -670 1840 -410 {}
N 1840 -410 1960 -410 {}
N 1960 -410 1960 -430 {}
N 1960 -620 2020 -620 {}
N 1960 -460 2020 -460 {}
N 2280 -590 2280 -490 {}
N 2280 -650 2280 -670 {}
N 2280 -670 2400 -670 {}
N 2400 -670 2400 -410 {}
N 2400 -410 2280 -410 {}
N 2280 -410 2280 -430 {}
N 2280 -620 2340 -620 {}
N 2280 -460 2340 -460 {}
N 1960 -540 2280 -540 {}
N 2170 -540 2170 -720 {}
N 2170 -720 2460 -720 {}
N 2400 -540 2460 -540 {}

C {iopin.sym} -1640 -880 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1640 0 0 1 {name=p2 lab=vss}
C {iopin.sym} -1640 -460 0 1 {name=p3 lab=en}
C {iopin.sym} -1640 -300 0 1 {name=p4 lab=hold}
C {iopin.sym} 2460 -540 0 0 {name=p5 lab=vctrl}
C {iopin.sym} 2460 -720 0 0 {name=p6 lab=vctrl_int}

C {sg13g2_pr/sg13_lv_pmos.sym} -1440 -800 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the nmos
for mobility} -1370 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1440 -120 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives three
small gates} -1370 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} -1340 -460 0 1 {name=l1 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} -1160 -800 0 0 {name=MI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the nmos
for mobility} -1090 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1160 -120 0 0 {name=MI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives two
switch gates} -1090 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} -1260 -400 0 0 {name=l2 sig_type=std_logic lab=hold}
C {lab_pin.sym} -1060 -460 0 1 {name=l3 sig_type=std_logic lab=holdb}

C {sg13g2_pr/sg13_lv_pmos.sym} -900 -800 0 0 {name=MS4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {kick, small current
into the forcing diode} -830 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 -800 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {kick off while
disabled} -570 -810 0 0 0.2 0.2 {}
C {lab_pin.sym} -660 -800 0 0 {name=l4 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -800 0 1 {name=MS2 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sense, two units,
outruns MS1 once
current flows} -330 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -120 0 0 {name=MS1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak pull-down,
well under 1 uA} -490 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} -580 -120 0 0 {name=l5 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -800 0 0 {name=ME1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror gate
to vdd} -70 -810 0 0 0.2 0.2 {}
C {lab_pin.sym} -160 -800 0 0 {name=l6 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -120 0 0 {name=ME2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {forcing diode
to vss} -110 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 -120 0 0 {name=l7 sig_type=std_logic lab=enb}

C {sg13g2_pr/sg13_lv_pmos.sym} 120 -800 0 0 {name=MP1 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode, three times
the forcing current} 190 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -120 0 1 {name=MN3 l=8u w=48u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three units, sets
the top current} 215 -150 0 0 0.2 0.2 {}
C {lab_wire.sym} 40 -740 0 0 {name=l8 sig_type=std_logic lab=pg}
C {sg13g2_pr/pnpMPA.sym} 380 -120 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=5e-6 l=5e-6 m=1}
T {unit emitter,
5 um square} 470 -140 0 0 0.2 0.2 {}
C {lab_wire.sym} 530 -710 0 0 {name=l9 sig_type=std_logic lab=na}
C {lab_wire.sym} 300 -200 0 0 {name=l10 sig_type=std_logic lab=nh}
C {lab_wire.sym} -720 -680 0 0 {name=l24 sig_type=std_logic lab=kick}

C {sg13g2_pr/sg13_lv_pmos.sym} 640 -800 0 0 {name=MP2 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feeds the
single emitter} 710 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -620 0 1 {name=MF1 l=2u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {forcing device, weak
inversion for low Vsg} 710 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -120 0 1 {name=MN1 l=8u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {forcing current diode,
long against channel
length modulation} 730 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -800 0 0 {name=MP3 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feeds the
eightfold emitter} 950 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -620 0 0 {name=MF2 l=2u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {forcing diode,
matched to MF1} 950 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -120 0 0 {name=MN2 l=8u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copies MN1 into
the forcing diode} 950 -130 0 0 0.2 0.2 {}
C {lab_wire.sym} 1040 -710 0 0 {name=l11 sig_type=std_logic lab=nb}
C {lab_wire.sym} 900 -380 0 0 {name=l12 sig_type=std_logic lab=ng}
C {sg13g2_pr/rppd.sym} 1160 -420 0 0 {name=R1 w=0.5u l=36u model=rppd body=vss spiceprefix=X b=0 m=1}
T {18.9 kohm, sets
the ptat current} 1175 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 1140 -120 0 0 {name=Q2,Q3,Q4,Q5,Q6,Q7,Q8,Q9 model=pnpMPA spiceprefix=X w=5e-6 l=5e-6 m=1}
T {eightfold emitter,
eight unit devices} 1180 -55 0 0 0.2 0.2 {}
C {lab_wire.sym} 1160 -260 0 0 {name=l13 sig_type=std_logic lab=ne}

C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -800 0 0 {name=MP4 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ptat current into
the output divider} 1430 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1380 -300 0 0 {name=R3 w=0.5u l=218u model=rppd body=vss spiceprefix=X b=0 m=1}
T {divider to vss,
sets 0.6 V} 1395 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1470 -450 0 0 {name=R2 w=0.5u l=230u model=rppd body=vss spiceprefix=X b=0 m=1}
T {divider from
the emitter} 1485 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -800 0 0 {name=MP5 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {biases the
output emitter} 1670 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 1600 -120 0 0 {name=Q11 model=pnpMPA spiceprefix=X w=5e-6 l=5e-6 m=1}
T {output emitter, the
divider takes about
half its voltage} 1680 -140 0 0 0.2 0.2 {}
C {lab_wire.sym} 1700 -600 0 0 {name=l14 sig_type=std_logic lab=vref}
C {lab_wire.sym} 1620 -250 0 0 {name=l15 sig_type=std_logic lab=ne3}

C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -620 0 0 {name=MT4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reference switch} 2030 -605 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 -620 0 0 {name=l16 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 2020 -620 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -460 0 0 {name=MT3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference switch} 2030 -445 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 -460 0 0 {name=l18 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2020 -460 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -620 0 0 {name=MT2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pin switch,
passes 0.9 V} 2420 -640 0 0 0.2 0.2 {}
C {lab_pin.sym} 2240 -620 0 0 {name=l20 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2340 -620 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 -460 0 0 {name=MT1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pin switch,
passes 0.3 V} 2420 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 2240 -460 0 0 {name=l22 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 2340 -460 0 1 {name=l23 sig_type=std_logic lab=vss}
