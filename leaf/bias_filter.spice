* ------------------------------------------------------------------------------
* bias_filter.spice  Gate-bias noise filter with wake bypass
* ------------------------------------------------------------------------------
.subckt bias_filter in out bypass en vss
* filter
XR1 in out vss rhigh w=0.5u l=744u m=1 b=0 ; 2.2 Mohm at tt, 1.6 Mohm at bcs
XC1 out vss cap_cmim w=17u l=17u m=1 ; 0.45 pF, 0.5 pF at wcs
* bypass switch
XM1 in bypass out vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, mainly cancels the pmos charge
XM2 in bypassb out out sg13_lv_pmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; passes 0.9 V, own well on out, wide for the ss_cold lag
XM6 out bypass out out sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half-size dummy, takes back the channel charge of XM2 at release
* The inverter runs from en because the block has no supply pin.
XM3 bypassb bypass en en sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one gate
XM4 bypassb bypass vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one gate
* disable pull-down
XM5 vss en out out sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls out to a threshold, XR1 does the rest
.ends
