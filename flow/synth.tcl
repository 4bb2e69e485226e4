# ---------------------------------------------------------------------------
# synth.tcl  Controller synthesis onto sky130_fd_sc_hd
# ---------------------------------------------------------------------------
yosys -import

set liberty $::env(LIBERTY)
set out     $::env(OUT)

# multi-domain and probe cells stay out
set avoid {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*}

read_liberty -lib $liberty
read_slang -D SYNTHESIS rtl/clock_gate.sv rtl/ctrl.sv --top ctrl
hierarchy -check -top ctrl
synth -top ctrl -flatten
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean -purge

# An undriven net fails here, before setundef could tie it off.
check -assert
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
stat -liberty $liberty
write_verilog -noattr $out
