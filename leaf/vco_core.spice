* ------------------------------------------------------------------------------
* vco_core.spice  Colpitts pair, source varactors and band bank
* ------------------------------------------------------------------------------
.subckt vco_core d_p d_n g_p g_n s_p s_n vctrl_int b0 b1 b2 b3 vdd vss
* core pair
XM1    d_p g_p s_p vss sg13_lv_nmos w=40u l=0.13u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u m=1 ; 1.2 mA at rest, gm for start-up at code 15
XM2    d_n g_n s_n vss sg13_lv_nmos w=40u l=0.13u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u m=1 ; 1.2 mA at rest, gm for start-up at code 15
* colpitts divider
XC1P   d_p s_p cap_cmim w=16u l=16u m=1 ; 387 fF, sets the varactor's share of the tank
XC1N   d_n s_n cap_cmim w=16u l=16u m=1 ; 387 fF, sets the varactor's share of the tank
XC2P   s_p cf cap_cmim w=15u l=15u m=1 ; 340 fF, holds the source divider near 0.5 at low vctrl and low band
XC2N   s_n cf cap_cmim w=15u l=15u m=1 ; 340 fF, holds the source divider near 0.5 at low vctrl and low band
XRCF   cf vss vss rhigh w=0.5u l=40u m=1 b=0 ; 120 kohm DC path of the floating C2 node
* source varactors
XV1    s_p vctrl_int s_p vss sg13_lv_nmos w=36u l=1u ng=12 as=7.74p ad=6.84p ps=47.16u pd=40.56u m=1 ; inversion varactor, wide enough for 6% per band behind the larger C2
XV2    s_n vctrl_int s_n vss sg13_lv_nmos w=36u l=1u ng=12 as=7.74p ad=6.84p ps=47.16u pd=40.56u m=1 ; inversion varactor, wide enough for 6% per band behind the larger C2
* band bit 0
XCB0P0  d_p x0_p cap_cmim w=2.6u l=2.6u m=1 ; 11 fF unit, about 1% band step
XCB0PT  d_p x0_p cap_cmim w=1.14u l=1.14u m=1 ; 2 fF trim, returns the fixed lift-node parasitic so the bits stay binary
XCB0N0  d_n x0_n cap_cmim w=2.6u l=2.6u m=1 ; 11 fF unit, about 1% band step
XCB0NT  d_n x0_n cap_cmim w=1.14u l=1.14u m=1 ; 2 fF trim, returns the fixed lift-node parasitic so the bits stay binary
XS0    x0_p b0 x0_n vss sg13_lv_nmos w=5.5u l=0.13u ng=2 as=1.87p ad=1.045p ps=12.36u pd=6.26u m=1 ; 120 ohm on, Q about 30 with its 1 unit pair
XSN0   lift0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1 ; lift driver, pulls the bank nodes to vss when closed
XSP0   lift0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1 ; lift driver, raises the bank nodes when open
XRU0P  x0_p lift0 vss rhigh w=0.5u l=20u m=1 b=0 ; 60 kohm, half of vdd on the open switch nodes
XRD0P  x0_p vss vss rhigh w=0.5u l=20u m=1 b=0 ; 60 kohm, half of vdd on the open switch nodes
XRU0N  x0_n lift0 vss rhigh w=0.5u l=20u m=1 b=0 ; 60 kohm, half of vdd on the open switch nodes
XRD0N  x0_n vss vss rhigh w=0.5u l=20u m=1 b=0 ; 60 kohm, half of vdd on the open switch nodes
XCWX0P x0_p vss cparasitic C=0.5f ; bank wiring, kept in proportion to the bit weight
XCWX0N x0_n vss cparasitic C=0.5f ; bank wiring, kept in proportion to the bit weight
* band bit 1
XCB1P0  d_p x1_p cap_cmim w=2.6u l=2.6u m=1 ; 11 fF unit, about 1% band step
XCB1P1  d_p x1_p cap_cmim w=2.6u l=2.6u m=1 ; 11 fF unit, about 1% band step
XCB1PT  d_p x1_p cap_cmim w=1.14u l=1.14u m=1 ; 2 fF trim, returns the fixed lift-node parasitic so the bits stay binary
XCB1N0  d_n x1_n cap_cmim w=2.6u l=2.6u m=1 ; 11 fF unit, about 1% band step
XCB1N1  d_n x1_n cap_cmim w=2.6u l=2.6u m=1 ; 11 fF unit, about 1% band step
XCB1NT  d_n x1_n cap_cmim w=1.14u l=1.14u m=1 ; 2 fF trim, returns the fixed lift-node parasitic so the bits stay binary
XS1    x1_p b1 x1_n vss sg13_lv_nmos w=11u l=0.13u ng=4 as=2.915p ad=2.09p ps=18.62u pd=12.52u m=1 ; 60 ohm on, Q about 30 with its 2 unit pairs
XSN1   lift1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1 ; lift driver, pulls the bank nodes to vss when closed
XSP1   lift1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1 ; lift driver, raises the bank nodes when open
XRU1P  x1_p lift1 vss rhigh w=0.5u l=20u m=1 b=0 ; 60 kohm, half of vdd on the open switch nodes
XRD1P  x1_p vss vss rhigh w=0.5u l=20u m=1 b=0 ; 60 kohm, half of vdd on the open switch nodes
XRU1N  x1_n lift1 vss rhigh w=0.5u l=20u m=1 b=0 ; 60 kohm, half of vdd on the open switch nodes
XRD1N  x1_n vss vss rhigh w=0.5u l=20u m=1 b=0 ; 60 kohm, half of vdd on the open switch nodes
XCWX1P x1_p vss cparasitic C=1f ; bank wiring, kept in proportion to the bit weight
XCWX1N x1_n vss cparasitic C=1f ; bank wiring, kept in proportion to the bit weight
* band bit 2
XCB2P0  d_p x2_p cap_cmim w=2.6u l=2.6u m=1 ; 11 fF unit, about 1% band step
XCB2P1  d_p x2_p cap_cmim w=2.6u l=2.6u m=1 ; 11 fF unit, about 1% band step
XCB2P2  d_p x2_p cap_cmim w=2.6u l=2.6u m=1 ; 11 fF unit, about 1% band step
XCB2P3  d_p x2_p cap_cmim w=2.6u l=2.6u m=1 ; 11 fF unit, about 1% band step
XCB2PT  d_p x2_p cap_cmim w=1.14u l=1.14u m=1 ; 2 fF trim, returns the fixed lift-node parasitic so the bits stay binary
XCB2N0  d_n x2_n cap_cmim w=2.6u l=2.6u m=1 ; 11 fF unit, about 1% band step
XCB2N1  d_n x2_n cap_cmim w=2.6u l=2.6u m=1 ; 11 fF unit, about 1% band step
XCB2N2  d_n x2_n cap_cmim w=2.6u l=2.6u m=1 ; 11 fF unit, about 1% band step
XCB2N3  d_n x2_n cap_cmim w=2.6u l=2.6u m=1 ; 11 fF unit, about 1% band step
XCB2NT  d_n x2_n cap_cmim w=1.14u l=1.14u m=1 ; 2 fF trim, returns the fixed lift-node parasitic so the bits stay binary
XS2    x2_p b2 x2_n vss sg13_lv_nmos w=22u l=0.13u ng=8 as=5.005p ad=4.18p ps=31.14u pd=25.04u m=1 ; 30 ohm on, Q about 30 with its 4 unit pairs
XSN2   lift2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1 ; lift driver, pulls the bank nodes to vss when closed
XSP2   lift2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1 ; lift driver, raises the bank nodes when open
XRU2P  x2_p lift2 vss rhigh w=0.5u l=20u m=1 b=0 ; 60 kohm, half of vdd on the open switch nodes
XRD2P  x2_p vss vss rhigh w=0.5u l=20u m=1 b=0 ; 60 kohm, half of vdd on the open switch nodes
XRU2N  x2_n lift2 vss rhigh w=0.5u l=20u m=1 b=0 ; 60 kohm, half of vdd on the open switch nodes
XRD2N  x2_n vss vss rhigh w=0.5u l=20u m=1 b=0 ; 60 kohm, half of vdd on the open switch nodes
XCWX2P x2_p vss cparasitic C=2f ; bank wiring, kept in proportion to the bit weight
XCWX2N x2_n vss cparasitic C=2f ; bank wiring, kept in proportion to the bit weight
* band bit 3
XCB3P0  d_p x3_p cap_cmim w=2.6u l=2.6u m=1 ; 11 fF unit, about 1% band step
XCB3P1  d_p x3_p cap_cmim w=2.6u l=2.6u m=1 ; 11 fF unit, about 1% band step
XCB3P2  d_p x3_p cap_cmim w=2.6u l=2.6u m=1 ; 11 fF unit, about 1% band step
XCB3P3  d_p x3_p cap_cmim w=2.6u l=2.6u m=1 ; 11 fF unit, about 1% band step
XCB3P4  d_p x3_p cap_cmim w=2.6u l=2.6u m=1 ; 11 fF unit, about 1% band step
XCB3P5  d_p x3_p cap_cmim w=2.6u l=2.6u m=1 ; 11 fF unit, about 1% band step
XCB3P6  d_p x3_p cap_cmim w=2.6u l=2.6u m=1 ; 11 fF unit, about 1% band step
XCB3P7  d_p x3_p cap_cmim w=2.6u l=2.6u m=1 ; 11 fF unit, about 1% band step
XCB3PT  d_p x3_p cap_cmim w=1.14u l=1.14u m=1 ; 2 fF trim, returns the fixed lift-node parasitic so the bits stay binary
XCB3N0  d_n x3_n cap_cmim w=2.6u l=2.6u m=1 ; 11 fF unit, about 1% band step
XCB3N1  d_n x3_n cap_cmim w=2.6u l=2.6u m=1 ; 11 fF unit, about 1% band step
XCB3N2  d_n x3_n cap_cmim w=2.6u l=2.6u m=1 ; 11 fF unit, about 1% band step
XCB3N3  d_n x3_n cap_cmim w=2.6u l=2.6u m=1 ; 11 fF unit, about 1% band step
XCB3N4  d_n x3_n cap_cmim w=2.6u l=2.6u m=1 ; 11 fF unit, about 1% band step
XCB3N5  d_n x3_n cap_cmim w=2.6u l=2.6u m=1 ; 11 fF unit, about 1% band step
XCB3N6  d_n x3_n cap_cmim w=2.6u l=2.6u m=1 ; 11 fF unit, about 1% band step
XCB3N7  d_n x3_n cap_cmim w=2.6u l=2.6u m=1 ; 11 fF unit, about 1% band step
XCB3NT  d_n x3_n cap_cmim w=1.14u l=1.14u m=1 ; 2 fF trim, returns the fixed lift-node parasitic so the bits stay binary
XS3    x3_p b3 x3_n vss sg13_lv_nmos w=44u l=0.13u ng=16 as=9.185p ad=8.36p ps=56.18u pd=50.08u m=1 ; 15 ohm on, Q about 30 with its 8 unit pairs
XSN3   lift3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1 ; lift driver, pulls the bank nodes to vss when closed
XSP3   lift3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1 ; lift driver, raises the bank nodes when open
XRU3P  x3_p lift3 vss rhigh w=0.5u l=20u m=1 b=0 ; 60 kohm, half of vdd on the open switch nodes
XRD3P  x3_p vss vss rhigh w=0.5u l=20u m=1 b=0 ; 60 kohm, half of vdd on the open switch nodes
XRU3N  x3_n lift3 vss rhigh w=0.5u l=20u m=1 b=0 ; 60 kohm, half of vdd on the open switch nodes
XRD3N  x3_n vss vss rhigh w=0.5u l=20u m=1 b=0 ; 60 kohm, half of vdd on the open switch nodes
XCWX3P x3_p vss cparasitic C=4f ; bank wiring, kept in proportion to the bit weight
XCWX3N x3_n vss cparasitic C=4f ; bank wiring, kept in proportion to the bit weight
* wire loads
XCW_d_p  d_p vss cparasitic C=8f ; drain bus to the T1 leads
XCW_d_n  d_n vss cparasitic C=8f ; drain bus to the T1 leads
XCW_s_p  s_p vss cparasitic C=6f ; source bus to the T2 leads
XCW_s_n  s_n vss cparasitic C=6f ; source bus to the T2 leads
XCW_g_p  g_p vss cparasitic C=4f ; gate lead from T1
XCW_g_n  g_n vss cparasitic C=4f ; gate lead from T1
XCW_cf   cf vss cparasitic C=3f ; C2 meeting point on the axis
.ends vco_core
