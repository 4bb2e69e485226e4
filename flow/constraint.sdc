# ---------------------------------------------------------------------------
# constraint.sdc  Controller timing on the 100 kHz bench clock
# ---------------------------------------------------------------------------
current_design ctrl

# clock
create_clock -name clk -period 10000 [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ports
set data_inputs [get_ports {HI UP INIT_OUT[*] INIT_STO[*]}]
set outputs     [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $outputs

# HI settles within the cmp_out decision after cycle 0 rise and UP within the
# packet after cycle 1 rise. Both are sampled on the following falling edge.
set_input_delay  -clock clk -max 2000 $data_inputs
set_input_delay  -clock clk -min 0    $data_inputs
set_output_delay -clock clk -max 2000 $outputs
set_output_delay -clock clk -min 0    $outputs

# RST_N is asynchronous and reaches only the two-flop reset synchroniser,
# whose second stage takes up any metastability on release.
set_false_path -from [get_ports RST_N]
