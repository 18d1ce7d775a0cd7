# thermo_ctrl constraints for the stock flow (times in ns, loads in pF)
current_design thermo_ctrl

# clocks
create_clock -name clk -period 100 [get_ports clk]

# 200 ns is half the fastest oscillator period (about 0.4 us), which leaves room for corner spread.
create_clock -name osc -period 200 [get_ports osc]

# The toggle reaches clk only through the two-flop synchroniser, and en_a releases the toggle's reset while
# the oscillator is still stopped, so neither crossing is timed.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks osc]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ports
set inputs [get_ports {en range}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs

set_input_delay -clock clk -max 20 $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max 20 $outputs
set_output_delay -clock clk -min 0 $outputs

# en clears the reset synchroniser asynchronously and is released through its two flops, so it has no
# timing of its own to meet.
set_false_path -from [get_ports en]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
