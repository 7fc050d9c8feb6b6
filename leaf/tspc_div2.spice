* ------------------------------------------------------------------------------
* tspc_div2.spice  TSPC divide-by-two with standby preset
* ------------------------------------------------------------------------------
.subckt tspc_div2 ck q en vdd vss
* first stage
XM1 stack state vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u m=1 ; input gate, sized with the clock gate in series
XM2 latch ck stack vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u m=1 ; clock gate of the first stage
XM3 latch state vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u m=1 ; pull-down of the first stage
* second stage
XM4 precharge ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u m=1 ; precharge while ck is low
XM5 precharge latch foot vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1 ; evaluate, two in series
XM6 foot ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1 ; evaluate, two in series
* third stage
XM7 state precharge vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u m=1 ; pull-up of the output stage
XM8 state ck tail vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1 ; pull-down, two in series
XM9 tail precharge vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1 ; pull-down, two in series
* standby preset
* With en low and ck resting low every stage but the last is static, so the last is held high here.
XM10 state en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1 ; weak, meets no opposing device in standby
* output inverter
XM11 q state vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=1 ; drives the next clock or the logic, 20 fF
XM12 q state vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1 ; drives the next clock or the logic, 20 fF
* wire loads
XCW_ck ck vss cparasitic C=3f ; clock input route
XCW_latch latch vss cparasitic C=1f ; local
XCW_precharge precharge vss cparasitic C=1f ; local
XCW_state state vss cparasitic C=1f ; local
XCW_q q vss cparasitic C=5f ; route to the next stage
.ends tspc_div2
