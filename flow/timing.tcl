# ------------------------------------------------------------------------------
# timing.tcl: derated setup and hold of the routed sequencer
# ------------------------------------------------------------------------------
read_liberty $::env(TIMING_LIBERTY)
read_verilog $::env(TIMING_NETLIST)
link_design trim_sequencer
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

# The derate is set again here, so the figures keep it whatever the SDC holds.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------------------
# Checks and worst paths
# ------------------------------------------------------------------------------
puts "corner $::env(TIMING_CORNER)"
puts "liberty $::env(TIMING_LIBERTY)"
check_setup -verbose
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_fanout -max_slew -max_capacitance -violators

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
puts "setup_slack_ns [format %.4f [worst_slack -max]]"
puts "hold_slack_ns [format %.4f [worst_slack -min]]"
puts "electrical_violations [expr {[sta::max_fanout_violation_count] + [sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]}]"
