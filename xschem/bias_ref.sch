v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
bias_ref.sch  Beta-multiplier reference with core replica and wake leg
------------------------------------------------------------------------------} -1640 -1120 0 0 0.4 0.4 {}
T {enable and bypass inverters} -1500 -960 0 0 0.4 0.4 {}
T {start-up and enable pulls} -880 -960 0 0 0.4 0.4 {}
T {beta multiplier core} 300 -960 0 0 0.4 0.4 {}
T {output mirrors} 760 -960 0 0 0.4 0.4 {}
T {core replica} 1740 -960 0 0 0.4 0.4 {}
T {wake leg} 2180 -960 0 0 0.4 0.4 {}

N -1640 -880 3120 -880 {}
N -1640 0 3120 0 {}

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

N -840 -830 -840 -880 {}
N -840 -800 -800 -800 {}
N -800 -800 -800 -880 {}
N -840 -770 -840 -150 {}
N -840 -90 -840 0 {}
N -840 -120 -800 -120 {}
N -800 -120 -800 0 {}
N -560 -150 -560 -240 {}
N -560 -90 -560 0 {}
N -560 -120 -520 -120 {}
N -520 -120 -520 0 {}
N -840 -240 -280 -240 {}
N -280 -240 -280 -120 {}
N -280 -120 -260 -120 {}
N -420 -370 -420 -240 {}
N -420 -430 -420 -460 {}
N -220 -830 -220 -880 {}
N -220 -800 -180 -800 {}
N -180 -800 -180 -880 {}
N -220 -770 -220 -150 {}
N -220 -90 -220 0 {}
N -220 -120 -180 -120 {}
N -180 -120 -180 0 {}
N 20 -90 20 0 {}
N 20 -120 60 -120 {}
N 60 -120 60 0 {}
N 20 -150 20 -200 {}
N 20 -200 340 -200 {}

N 340 -830 340 -880 {}
N 340 -800 300 -800 {}
N 300 -800 300 -880 {}
N 520 -830 520 -880 {}
N 520 -800 560 -800 {}
N 560 -800 560 -880 {}
N 380 -800 480 -800 {}
N 440 -800 440 -700 {}
N 440 -700 520 -700 {}
N 340 -770 340 -150 {}
N 520 -770 520 -270 {}
N 340 -90 340 0 {}
N 340 -120 300 -120 {}
N 300 -120 300 0 {}
N 380 -120 410 -120 {}
N 410 -120 410 -240 {}
N 410 -240 480 -240 {}
N 410 -200 340 -200 {}
N 520 -240 560 -240 {}
N 560 -240 560 0 {}
N 520 -210 520 -150 {}
N 520 -90 520 0 {}
N 520 -640 1640 -640 {}

N 800 -830 800 -880 {}
N 800 -800 840 -800 {}
N 840 -800 840 -880 {}
N 760 -800 760 -640 {}
N 800 -770 800 -720 {}
N 800 -720 840 -720 {}
N 1040 -830 1040 -880 {}
N 1040 -800 1080 -800 {}
N 1080 -800 1080 -880 {}
N 1000 -800 1000 -640 {}
N 1040 -770 1040 -720 {}
N 1040 -720 1080 -720 {}
N 1280 -830 1280 -880 {}
N 1280 -800 1320 -800 {}
N 1320 -800 1320 -880 {}
N 1240 -800 1240 -640 {}
N 1280 -770 1280 -720 {}
N 1280 -720 1320 -720 {}
N 1520 -830 1520 -880 {}
N 1520 -800 1560 -800 {}
N 1560 -800 1560 -880 {}
N 1480 -800 1480 -640 {}
N 1520 -770 1520 -720 {}
N 1520 -720 1560 -720 {}

N 1800 -830 1800 -880 {}
N 1800 -800 1840 -800 {}
N 1840 -800 1840 -880 {}
N 1760 -800 1760 -700 {}
N 1800 -770 1800 -430 {}
N 1760 -400 1740 -400 {}
N 1740 -400 1740 -460 {}
N 1740 -460 1800 -460 {}
N 1800 -400 1840 -400 {}
N 1840 -400 1840 0 {}
N 1800 -370 1800 -330 {}
N 1800 -270 1800 -150 {}
N 1800 -90 1800 0 {}
N 1800 -120 1840 -120 {}
N 2080 -150 2080 -500 {}
N 2080 -90 2080 0 {}
N 2080 -120 2120 -120 {}
N 2120 -120 2120 0 {}
N 1800 -500 2920 -500 {}
N 2920 -500 3120 -500 {}

N 2920 -830 2920 -880 {}
N 2920 -800 2960 -800 {}
N 2960 -800 2960 -880 {}
N 2920 -770 2920 -690 {}
N 2920 -630 2920 -430 {}
N 2920 -660 2960 -660 {}
N 2960 -660 2960 -800 {}
N 2240 -500 2240 -430 {}
N 2240 -370 2240 0 {}
N 2880 -400 2860 -400 {}
N 2860 -400 2860 -460 {}
N 2860 -460 2920 -460 {}
N 2920 -400 2960 -400 {}
N 2960 -400 2960 0 {}
N 2920 -370 2920 -330 {}
N 2920 -270 2920 -150 {}
N 2920 -90 2920 0 {}
N 2920 -120 2960 -120 {}

C {iopin.sym} -1640 -880 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1640 0 0 1 {name=p2 lab=vss}
C {iopin.sym} -1640 -460 0 1 {name=p3 lab=en}
C {iopin.sym} -1640 -300 0 1 {name=p4 lab=bypass}
C {iopin.sym} 3120 -500 0 0 {name=p5 lab=vbias}
C {iopin.sym} 840 -720 0 0 {name=p6 lab=ibias_buf}
C {iopin.sym} 1080 -720 0 0 {name=p7 lab=ibias_div1}
C {iopin.sym} 1320 -720 0 0 {name=p8 lab=ibias_div2}
C {iopin.sym} 1560 -720 0 0 {name=p9 lab=ibias_conv}
C {iopin.sym} 1640 -640 0 0 {name=p10 lab=vp}
C {iopin.sym} 1760 -700 0 0 {name=p11 lab=vpf}

C {sg13g2_pr/sg13_lv_pmos.sym} -1440 -800 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the nmos
for mobility} -1370 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1440 -120 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives four
small gates} -1370 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} -1340 -460 0 1 {name=l1 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} -1160 -800 0 0 {name=MI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the nmos
for mobility} -1090 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1160 -120 0 0 {name=MI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives one
switch gate} -1090 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} -1260 -400 0 0 {name=l2 sig_type=std_logic lab=bypass}
C {lab_pin.sym} -1060 -460 0 1 {name=l3 sig_type=std_logic lab=bypassb}

C {sg13g2_pr/sg13_lv_pmos.sym} -860 -800 0 0 {name=MS1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up,
well under 1 uA} -790 -810 0 0 0.2 0.2 {}
C {lab_pin.sym} -880 -800 0 0 {name=l4 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 -120 0 0 {name=MS2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sense, a copy of one
MN1 unit, sinks the branch
current once vn rises} -790 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} -880 -120 0 0 {name=l5 sig_type=std_logic lab=vn}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -120 0 0 {name=MS3 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak, holds the kick
off while disabled and
leaves the en edge
to CS1} -510 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} -600 -120 0 0 {name=l6 sig_type=std_logic lab=enb}
C {sg13g2_pr/cap_cmim.sym} -420 -400 0 0 {name=CS1 model=cap_cmim spiceprefix=X w=6u l=6u m=1}
T {55 fF, lifts the kick
on the en edge} -350 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} -420 -460 1 0 {name=l7 sig_type=std_logic lab=en}
C {lab_wire.sym} -700 -240 0 0 {name=l8 sig_type=std_logic lab=kick}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -120 0 0 {name=MS4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {kick, pulls the
mirror gates down} -170 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -800 0 0 {name=ME1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror gates
to vdd} -170 -810 0 0 0.2 0.2 {}
C {lab_pin.sym} -260 -800 0 0 {name=l9 sig_type=std_logic lab=en}
C {lab_wire.sym} -220 -500 0 0 {name=l10 sig_type=std_logic lab=vp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=ME2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {core gates
to vss} 70 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -120 0 0 {name=l11 sig_type=std_logic lab=enb}

C {sg13g2_pr/sg13_lv_pmos.sym} 360 -800 0 1 {name=MP1 l=0.25u w=67.5u ng=45 m=1 model=sg13_lv_pmos spiceprefix=X}
T {three units, 70 uA, so vp
settles within the bypass
at ss_cold. Units are wide
for a low Vdsat and short
to keep vp light} 280 -810 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -800 0 0 {name=MP2 l=0.25u w=67.5u ng=45 m=1 model=sg13_lv_pmos spiceprefix=X}
T {three-unit mirror diode} 570 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -120 0 1 {name=MN1 l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three unit diodes, long
enough to match} 280 -130 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -240 0 0 {name=MN2 l=0.5u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {twelve units,
gm set by R1} 570 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 -120 0 0 {name=R1 w=3u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.7 kohm, 70 uA
per branch at tt} 590 -130 0 0 0.2 0.2 {}
C {lab_wire.sym} 340 -500 0 0 {name=l12 sig_type=std_logic lab=vn}
C {lab_wire.sym} 520 -180 0 0 {name=l13 sig_type=std_logic lab=ns}
C {lab_wire.sym} 640 -640 0 0 {name=l14 sig_type=std_logic lab=vp}

C {sg13g2_pr/sg13_lv_pmos.sym} 780 -800 0 0 {name=MO1 l=0.25u w=22.5u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one unit, 23 uA} 850 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -800 0 0 {name=MO2 l=0.25u w=22.5u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one unit, 23 uA} 1090 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -800 0 0 {name=MO3 l=0.25u w=22.5u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one unit, 23 uA} 1330 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -800 0 0 {name=MO4 l=0.25u w=22.5u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one unit, 23 uA} 1570 -810 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -800 0 0 {name=MR1 l=0.25u w=33.75u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.5 units, 35 uA, gate
from the filter on vpf} 1850 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -400 0 0 {name=MR2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {core device
over 50} 1850 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 -300 0 0 {name=R2 w=1u l=2.1u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {3.8 kohm, rhigh against the
rppd R1, so its -2300 ppm/K
and wider spread lift the core
current at slow and cold} 1870 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -120 0 0 {name=MR3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {foot, same density
as MW4} 1850 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 -120 0 0 {name=l15 sig_type=std_logic lab=en}
C {lab_wire.sym} 1800 -350 0 0 {name=l16 sig_type=std_logic lab=rs}
C {lab_wire.sym} 1800 -210 0 0 {name=l17 sig_type=std_logic lab=rf}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 -120 0 0 {name=ME3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bias output
to vss} 2130 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 -120 0 0 {name=l18 sig_type=std_logic lab=enb}

C {sg13g2_pr/cap_cmim.sym} 2240 -400 0 0 {name=CV model=cap_cmim spiceprefix=X w=12u l=12u m=1}
T {0.2 pF, takes up the glitch
of the wake leg's release and
holds the gate tap at RF} 2310 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -800 0 0 {name=MW2 l=0.25u w=101.25u ng=66 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4.5 units, 90 uA, gate on vp
at all times, so turning the
leg on takes no charge from vp} 2970 -820 0 0 0.2 0.2 {}
C {lab_pin.sym} 2880 -800 0 0 {name=l19 sig_type=std_logic lab=vp}
C {lab_wire.sym} 2920 -710 0 0 {name=l20 sig_type=std_logic lab=wd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -660 0 0 {name=MWS l=0.13u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drain switch, wide so its
drop stays off the leg's Vds
at ss_cold} 2990 -680 0 0 0.2 0.2 {}
C {lab_pin.sym} 2880 -660 0 0 {name=l21 sig_type=std_logic lab=bypassb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -400 0 0 {name=MW3 l=0.13u w=2.4u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three replicas
in parallel} 2970 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2920 -300 0 0 {name=R3[2:0] w=1u l=2.1u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {three copies of R2
in parallel} 2990 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -120 0 0 {name=MW4 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {foot, three
times MR3} 2970 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 2880 -120 0 0 {name=l26 sig_type=std_logic lab=bypass}
C {lab_wire.sym} 2920 -350 0 0 {name=l27 sig_type=std_logic lab=ws}
C {lab_wire.sym} 2920 -210 0 0 {name=l28 sig_type=std_logic lab=wf}
