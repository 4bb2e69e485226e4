# ---------------------------------------------------------------------------
# timing.tcl  Routed controller timing at one corner
# ---------------------------------------------------------------------------
set results $::env(RESULTS)
set out     [open $::env(OUT) w]

# One corner a session, so no clock latency mixes views.
read_db     $results/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc    $::env(SDC)
set_propagated_clock [all_clocks]
read_spef   $results/6_final.spef

# constraints, where a missing delay or clock counts against the run
set setup_clean [check_setup -verbose]

# paths, for the log
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -max_slew -max_capacitance -violators

# figures
puts $out "setup_slack_ns = [worst_slack -max]"
puts $out "hold_slack_ns = [worst_slack -min]"
puts $out "slew_violations = [sta::max_slew_violation_count]"
puts $out "capacitance_violations = [sta::max_capacitance_violation_count]"
puts $out "antenna_violations = [check_antennas]"
puts $out "setup_problems = [expr {$setup_clean ? 0 : 1}]"
close $out
