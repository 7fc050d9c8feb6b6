* ------------------------------------------------------------------------------
* vctrl_hold.spice  Bandgap-type 0.6 V hold reference with pin switches
* ------------------------------------------------------------------------------
.subckt vctrl_hold vdd vss en hold vctrl vctrl_int
* enable and hold inverters
XMI1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives three small gates
XMI2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos for mobility
XMI3 holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives two switch gates
XMI4 holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos for mobility
* top mirror
XMP1 pg pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; diode, three times the forcing current
XMP2 na pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; feeds the single emitter
XMP3 nb pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; feeds the eightfold emitter
XMP4 vref pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; ptat current into the output divider
* folded forcing pair
XMF1 nh ng na na sg13_lv_pmos w=24u l=2u ng=2 m=1 as=8.16p ad=4.56p ps=49.36u pd=24.76u ; forcing device, weak inversion for a low source-gate drop
XMF2 ng ng nb nb sg13_lv_pmos w=24u l=2u ng=2 m=1 as=8.16p ad=4.56p ps=49.36u pd=24.76u ; forcing diode, matched to XMF1
XMN1 nh nh vss vss sg13_lv_nmos w=16u l=8u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; forcing current diode, long against channel-length modulation
XMN2 ng nh vss vss sg13_lv_nmos w=16u l=8u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; copies XMN1 into the forcing diode
XMN3 pg nh vss vss sg13_lv_nmos w=48u l=8u ng=3 m=1 as=11.52p ad=11.52p ps=65.44u pd=65.44u ; three units, sets the top current
* bipolar pair
XQ1 vss vss na pnpMPA a=25p p=20u m=1 ; unit emitter, 5 um square
XR1 nb ne vss rppd w=0.5u l=36u m=1 b=0 ; 18.9 kohm, sets the ptat current
XQ2 vss vss ne pnpMPA a=25p p=20u m=1 ; eightfold emitter, unit 1 of 8
XQ3 vss vss ne pnpMPA a=25p p=20u m=1 ; eightfold emitter, unit 2 of 8
XQ4 vss vss ne pnpMPA a=25p p=20u m=1 ; eightfold emitter, unit 3 of 8
XQ5 vss vss ne pnpMPA a=25p p=20u m=1 ; eightfold emitter, unit 4 of 8
XQ6 vss vss ne pnpMPA a=25p p=20u m=1 ; eightfold emitter, unit 5 of 8
XQ7 vss vss ne pnpMPA a=25p p=20u m=1 ; eightfold emitter, unit 6 of 8
XQ8 vss vss ne pnpMPA a=25p p=20u m=1 ; eightfold emitter, unit 7 of 8
XQ9 vss vss ne pnpMPA a=25p p=20u m=1 ; eightfold emitter, unit 8 of 8
* output divider
XMP5 ne3 pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; biases the output emitter
XQ11 vss vss ne3 pnpMPA a=25p p=20u m=1 ; output emitter, the divider takes about half its voltage
XR2 vref ne3 vss rppd w=0.5u l=230u m=1 b=0 ; divider from the emitter
XR3 vref vss vss rppd w=0.5u l=218u m=1 b=0 ; divider to vss, sets 0.6 V
* start-up
XMS1 kick en vss vss sg13_lv_nmos w=0.15u l=10u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak pull-down, well under 1 uA
XMS2 kick pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; sense, two units, outruns XMS1 once current flows
XMS3 kick en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; kick off while disabled
XMS4 nh kick vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; kick, small current into the forcing diode
* enable pulls
XME1 pg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror gate to vdd
XME2 nh enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; forcing diode to vss
* hold switches
XMT1 vctrl_int holdb vctrl vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pin switch, passes 0.3 V
XMT2 vctrl_int hold vctrl vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; pin switch, passes 0.9 V
XMT3 vctrl_int hold vref vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; reference switch
XMT4 vctrl_int holdb vref vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; reference switch
.ends
