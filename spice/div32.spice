* ------------------------------------------------------------------------------
* div32.spice  Divide-by-32 chain from the buffer to div_clk
* ------------------------------------------------------------------------------
.subckt div32 in_p in_n div_clk ibias_div1 ibias_div2 ibias_conv en vdd vss

* ---------------------------------------------------------------- CML stages
Xdiv1 in_p in_n half_p half_n ibias_div1 vdd vss cml_div2
Xdiv2 half_p half_n quarter_p quarter_n ibias_div2 vdd vss cml_div2_half

* ---------------------------------------------------------------- conversion
Xconv quarter_p quarter_n clk4 ibias_conv en vdd vss cml_to_cmos

* ---------------------------------------------------------------- TSPC stages
Xtspc1 clk4 clk8 en vdd vss tspc_div2
Xtspc2 clk8 clk16 en vdd vss tspc_div2
Xtspc3 clk16 div_clk en vdd vss tspc_div2
.ends div32
