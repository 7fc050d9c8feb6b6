* ------------------------------------------------------------------------------
* cml_latch_half.spice  Tail-less CML latch for the 5 GHz stage
* ------------------------------------------------------------------------------
.subckt cml_latch_half d_p d_n ck_p ck_n q_p q_n ibias vdd vss
* clock bias
XMB ibias ibias vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u m=1 ; 10 uA, the two latches of a divider share 20 uA
XRB1 ibias clk_p vss rhigh w=0.5u l=2u m=1 b=0 ; 6.8 kohm clock bias, 0.3 ns settling with the coupling cap
XRB2 ibias clk_n vss rhigh w=0.5u l=2u m=1 b=0 ; 6.8 kohm clock bias, 0.3 ns settling with the coupling cap
* clock coupling
XC1 ck_p clk_p cap_cmim w=5.5u l=5.5u m=1 ; 45 fF, five times the clock gate
XC2 ck_n clk_n cap_cmim w=5.5u l=5.5u m=1 ; 45 fF, five times the clock gate
* clock switches
XMC1 track clk_p vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u m=1 ; 0.16 mA at bias, a third of the 10 GHz stage, no tail so the stack fits 1.08 V
XMC2 hold clk_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u m=1 ; 0.16 mA at bias, a third of the 10 GHz stage, no tail so the stack fits 1.08 V
* tracking pair
XMD1 q_n d_p track vss sg13_lv_nmos w=3.4u l=0.13u ng=2 as=1.156p ad=0.646p ps=8.16u pd=4.16u m=1 ; wide for low Vgs, keeps the clock switch saturated
XMD2 q_p d_n track vss sg13_lv_nmos w=3.4u l=0.13u ng=2 as=1.156p ad=0.646p ps=8.16u pd=4.16u m=1 ; wide for low Vgs, keeps the clock switch saturated
* holding pair
XMH1 q_n q_p hold vss sg13_lv_nmos w=3.4u l=0.13u ng=2 as=1.156p ad=0.646p ps=8.16u pd=4.16u m=1 ; width of the tracking pair, locks on the small first-stage swing
XMH2 q_p q_n hold vss sg13_lv_nmos w=3.4u l=0.13u ng=2 as=1.156p ad=0.646p ps=8.16u pd=4.16u m=1 ; width of the tracking pair, locks on the small first-stage swing
* loads
XR1 vdd q_p vss rppd w=1u l=7.6u m=1 b=0 ; 2 kohm, same drop and hold gain as the 10 GHz stage, 2.5 GHz out needs no more bandwidth
XR2 vdd q_n vss rppd w=1u l=7.6u m=1 b=0 ; 2 kohm, same drop and hold gain as the 10 GHz stage, 2.5 GHz out needs no more bandwidth
* wire loads
XCW_ck_p ck_p vss cparasitic C=6f ; clock route
XCW_ck_n ck_n vss cparasitic C=6f ; clock route
XCW_clk_p clk_p vss cparasitic C=3f ; gate strap
XCW_clk_n clk_n vss cparasitic C=3f ; gate strap
XCW_track track vss cparasitic C=2f ; common source
XCW_hold hold vss cparasitic C=2f ; common source
XCW_q_p q_p vss cparasitic C=8f ; route to the next latch
XCW_q_n q_n vss cparasitic C=8f ; route to the next latch
.ends cml_latch_half
