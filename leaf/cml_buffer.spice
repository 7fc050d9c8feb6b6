* ------------------------------------------------------------------------------
* cml_buffer.spice  Tank buffer with divider and mixer outputs
* ------------------------------------------------------------------------------
.subckt cml_buffer in_p in_n out_p out_n lo_p lo_n ibias vdd vss
* bias diode
XMD ibias ibias vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1 ; 20 uA reference at 40 uA/um, the density of both pairs
XRB1 ibias gate_p vss rhigh w=0.5u l=2u m=1 b=0 ; 6.8 kohm gate bias, 3 ns settling with the coupling cap
XRB2 ibias gate_n vss rhigh w=0.5u l=2u m=1 b=0 ; 6.8 kohm gate bias, 3 ns settling with the coupling cap
* input coupling
XC1 in_p gate_p cap_cmim w=16u l=16u m=1 ; 380 fF, about five times the gate load
XC2 in_n gate_n cap_cmim w=16u l=16u m=1 ; 380 fF, about five times the gate load
* divider pair
XM1 out_n gate_p vss vss sg13_lv_nmos w=24u l=0.13u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u m=1 ; 1.4 mA running, 48 diode copies, drives two 8u latch clocks
XM2 out_p gate_n vss vss sg13_lv_nmos w=24u l=0.13u ng=10 as=5.28p ad=4.56p ps=33.2u pd=27.8u m=1 ; 1.4 mA running, 48 diode copies, drives two 8u latch clocks
XR1 vdd out_n vss rppd w=2u l=1.65u m=1 b=0 ; 248 ohm, sets the corner with 75 fF of clock load
XR2 vdd out_p vss rppd w=2u l=1.65u m=1 b=0 ; 248 ohm, sets the corner with 75 fF of clock load
* mixer pair
XM3 lo_n gate_p vss vss sg13_lv_nmos w=8u l=0.13u ng=3 as=1.92p ad=1.92p ps=12.11u pd=12.11u m=1 ; 0.4 mA running, 16 diode copies
XM4 lo_p gate_n vss vss sg13_lv_nmos w=8u l=0.13u ng=3 as=1.92p ad=1.92p ps=12.11u pd=12.11u m=1 ; 0.4 mA running, 16 diode copies
XR3 vdd lo_n vss rppd w=2u l=2.4u m=1 b=0 ; 345 ohm, 0.12 V drop at the mixer pair current
XR4 vdd lo_p vss rppd w=2u l=2.4u m=1 b=0 ; 345 ohm, 0.12 V drop at the mixer pair current
* wire loads
XCW_in_p in_p vss cparasitic C=8f ; transformer lead
XCW_in_n in_n vss cparasitic C=8f ; transformer lead
XCW_gate_p gate_p vss cparasitic C=4f ; gate bus
XCW_gate_n gate_n vss cparasitic C=4f ; gate bus
XCW_out_p out_p vss cparasitic C=10f ; route to the divider
XCW_out_n out_n vss cparasitic C=10f ; route to the divider
XCW_lo_p lo_p vss cparasitic C=10f ; route to the mixer pins
XCW_lo_n lo_n vss cparasitic C=10f ; route to the mixer pins
.ends cml_buffer
