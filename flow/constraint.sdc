# ---------------------------------------------------------------------------
# constraint.sdc  Controller timing on the 100 kHz bench clock
# ---------------------------------------------------------------------------
current_design ctrl

# clock
# The frame windows, SEL and the codes are registered on the falling edge on
# purpose, so their paths from the rising-edge counter get half a period.
create_clock -name clk -period 10000 [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ports
set ctrl_inputs  [get_ports {RST_N HI UP COLD NCODE[*] INIT_OUT[*] INIT_STO[*]}]
set ctrl_outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $ctrl_outputs   ;# 10 fF

# HI settles within the cmp_out decision after cycle 0 rise and UP within the
# packet after cycle 1 rise. Both are sampled on the following falling edge.
# COLD, NCODE and the INIT codes are static pins and get the same budget.
set_input_delay  -clock clk -max 2000 $ctrl_inputs
set_input_delay  -clock clk -min 0    $ctrl_inputs
set_output_delay -clock clk -max 2000 $ctrl_outputs
set_output_delay -clock clk -min 0    $ctrl_outputs

# RST_N is asynchronous and reaches only the reset request and the two-flop
# reset synchroniser, whose second stage takes up any metastability on
# release.
set_false_path -from [get_ports RST_N]

# The FIRE window's copy and the synchroniser are cleared through CLK itself,
# so that a reset lands only while CLK is low or at the fall that ends FIRE.
# Their clears move with a clock edge by design, and the data that each of
# them takes at that edge equals its cleared value.
set_false_path -to [get_pins {fire_window*/RESET_B reset_meta*/RESET_B reset_n*/RESET_B}]
