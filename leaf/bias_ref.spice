* ------------------------------------------------------------------------------
* bias_ref.spice  Beta-multiplier reference with core replica and wake leg
* ------------------------------------------------------------------------------
.subckt bias_ref vdd vss en bypass vbias_raw ibias_buf ibias_div1 ibias_div2 ibias_conv
* enable and bypass inverters
XMI1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives three small gates
XMI2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos for mobility
XMI3 bypassb bypass vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one switch gate
XMI4 bypassb bypass vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos for mobility
* beta multiplier core
XMN1 vn vn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit diode, long enough to match
XMN2 vp vn ns vss sg13_lv_nmos w=8u l=0.5u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; four units, gm set by XR1
XR1 ns vss vss rppd w=1u l=20u m=1 b=0 ; 5.2 kohm, 20 uA per branch at tt
XMP1 vn vp vdd vdd sg13_lv_pmos w=36u l=0.4u ng=24 m=1 ; unit mirror, 20 uA, wide for a low Vdsat so the replica feed keeps its headroom at 1.08 V
XMP2 vp vp vdd vdd sg13_lv_pmos w=36u l=0.4u ng=24 m=1 ; unit mirror diode
* output mirrors
XMO1 ibias_buf vp vdd vdd sg13_lv_pmos w=36u l=0.4u ng=24 m=1 ; one unit, 20 uA
XMO2 ibias_div1 vp vdd vdd sg13_lv_pmos w=36u l=0.4u ng=24 m=1 ; one unit, 20 uA
XMO3 ibias_div2 vp vdd vdd sg13_lv_pmos w=36u l=0.4u ng=24 m=1 ; one unit, 20 uA
XMO4 ibias_conv vp vdd vdd sg13_lv_pmos w=36u l=0.4u ng=24 m=1 ; one unit, 20 uA
* core replica
XMR1 vbias_raw vp vdd vdd sg13_lv_pmos w=54u l=0.4u ng=36 m=1 ; 1.5 units, 30 uA, Vds 95 mV above Vdsat at ss_hot
XMR2 vbias_raw vbias_raw rs vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; core device over 50
XR2 rs rf vss rhigh w=1u l=2.1u m=1 b=0 ; 3.8 kohm, rhigh against the rppd rdeg, so its -2300 ppm/K and wider spread lift the core current at slow and cold
XMR3 rf en vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; foot, same density as XMW4
* wake leg
XMW1 wg bypass vp vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; gate switch, wide because both halves are weak at mid-rail
XMW5 wg bypassb vp vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; gate switch, no series drop in the feed
XMW6 wg bypass vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; feed off outside the bypass
XMW2 vbias_raw wg vdd vdd sg13_lv_pmos w=162u l=0.4u ng=108 m=1 ; 4.5 units, 90 uA
XMW3 vbias_raw vbias_raw ws vss sg13_lv_nmos w=2.4u l=0.13u ng=3 m=1 as=0.576p ad=0.576p ps=4.64u pd=4.64u ; three replicas in parallel
XR3a ws wf vss rhigh w=1u l=2.1u m=1 b=0 ; a copy of XR2, one of three in parallel
XR3b ws wf vss rhigh w=1u l=2.1u m=1 b=0 ; a copy of XR2, two of three in parallel
XR3c ws wf vss rhigh w=1u l=2.1u m=1 b=0 ; a copy of XR2, three of three in parallel
XMW4 wf bypass vss vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1 as=2.88p ad=2.28p ps=18.88u pd=14.28u ; foot, three times XMR3
* enable pulls
XME1 vp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror gates to vdd
XME2 vn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; core gates to vss
XME3 vbias_raw enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; bias output to vss
* start-up
XMS1 kick enb vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak pull-up, well under 1 uA
XMS2 kick vn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sense, a copy of XMN1, sinks the branch current once vn rises
XMS3 kick enb vss vss sg13_lv_nmos w=0.15u l=2u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, holds the kick off while disabled and leaves the en edge to XCS1
XMS4 vp kick vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; kick, pulls the mirror gates down
XCS1 en kick cap_cmim w=4u l=4u m=1 ; 25 fF, lifts the kick on the en edge
.ends
