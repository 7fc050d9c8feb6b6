* ------------------------------------------------------------------------------
* cml_div2.spice  Divide-by-two stages of two CML latches
* ------------------------------------------------------------------------------
* The second latch takes the clock crossed, so the pair forms a master-slave flip-flop
* with its inverted output fed back.
.subckt cml_div2 ck_p ck_n o_p o_n ibias vdd vss
Xmaster o_n o_p ck_p ck_n m_p m_n ibias vdd vss cml_latch
Xslave  m_p m_n ck_n ck_p o_p o_n ibias vdd vss cml_latch
.ends cml_div2

.subckt cml_div2_half ck_p ck_n o_p o_n ibias vdd vss
Xmaster o_n o_p ck_p ck_n m_p m_n ibias vdd vss cml_latch_half
Xslave  m_p m_n ck_n ck_p o_p o_n ibias vdd vss cml_latch_half
.ends cml_div2_half
