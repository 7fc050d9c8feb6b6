# ------------------------------------------------------------------------------
# constraint.sdc  Clocks, ports and derates of lo_cal
# ------------------------------------------------------------------------------
current_design lo_cal

# ---------------------------------------------------------------- clocks
create_clock -name div_clk -period 2.5  [get_ports div_clk]
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]

# The window enters div_clk through a two-stage synchroniser, and ref_clk
# reads the count only after it has stopped.
set_clock_groups -asynchronous -group div_clk -group ref_clk

# ---------------------------------------------------------------- derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ---------------------------------------------------------------- drive and load
set inputs  [get_ports {rst_n en cal_en band_manual[*]}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 $outputs

# ---------------------------------------------------------------- inputs
# No input is timed to a clock, so each keeps only a bound of half a reference
# period and no hold check:
#   en           enters through the two-stage synchroniser and clears it
#   rst_n        clears the registers, and is released while the synchroniser
#                still holds the state machine in OFF
#   cal_en       setting from the host, asynchronous to ref_clk
#   band_manual  setting from the host, asynchronous to ref_clk
set_max_delay 10.0 -ignore_clock_latency -from $inputs
set_false_path -hold -from $inputs

# ---------------------------------------------------------------- outputs
# Every output keeps 4 ns of the reference cycle for the wiring and logic
# beyond it, the band switches, bias filter and Vctrl hold among them.
set_output_delay -max 4.0 -clock ref_clk $outputs
set_output_delay -min 0.0 -clock ref_clk $outputs
