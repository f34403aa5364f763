# ------------------------------------------------------------------------------
# constraint.sdc: clocks, crossings and ports of the trim sequencer
# ------------------------------------------------------------------------------
current_design trim_sequencer

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# The oscillator reaches about 27 MHz at the fast corner with code 31, and
# 40 MHz keeps a margin above that.
create_clock -name osc_clk -period 25   [get_ports osc_clk]
create_clock -name ref_clk -period 1000 [get_ports ref_clk]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------------------
# Clock crossings
# ------------------------------------------------------------------------------
# The gate and its acknowledge cross through two-flop synchronisers, and the
# count is read only after the acknowledge shows it stopped, two reference
# cycles later at least. Each direction keeps a bound of one oscillator period
# so the count bits still arrive together, and hold is not checked across.
set_max_delay 25 -ignore_clock_latency -from [get_clocks osc_clk] -to [get_clocks ref_clk]
set_max_delay 25 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks osc_clk]
set_false_path -hold -from [get_clocks osc_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks osc_clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set data_inputs [get_ports {fuse_code[*]}]
set data_outputs [get_ports {search_code[*] trim_code[*] done}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Both sides of the tester interface run on ref_clk, and a fifth of its
# period is given to the outside on each.
set_input_delay  -clock ref_clk -max 200 $data_inputs
set_input_delay  -clock ref_clk -min 0   $data_inputs
set_output_delay -clock ref_clk -max 200 $data_outputs
set_output_delay -clock ref_clk -min 0   $data_outputs

# rst_n (TRIM_START) is asynchronous and reaches only the reset synchronisers,
# which release each domain two of its own edges later. Its recovery and
# removal are therefore not timed, and its input delay only marks it as
# constrained.
set_input_delay -clock ref_clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
