# Output stage constraints

# Define the 50 MHz clock
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every cell and net by 5 percent
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Drive the inputs and load the code
# The comparators' SR latches and the logic clock buffer are taken as a two-finger inverter.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# Count port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Bound the coarse thermometer, registered at clk rising
# The coarse latches set at most 2.5 ns after clk falls and hold until the next fall.
set_input_delay {*}$outside -clock_fall -max 2.5 [get_ports {coarse[*]}]
set_input_delay {*}$outside -clock_fall -min 0 [get_ports {coarse[*]}]

# Bound the fine thermometer, registered at clk falling
# The fine latches fire on fclk, 1 ns after clk rises, and set at most 2.5 ns later.
# They hold until the next rise, so the earliest change is taken at the rise itself.
set_input_delay {*}$outside -max 3.5 [get_ports {fine[*]}]
set_input_delay {*}$outside -min 0 [get_ports {fine[*]}]

# Leave the other half of the period to the logic that reads the code
set_output_delay {*}$outside -max 10 [get_ports {code[*]}]
set_output_delay {*}$outside -min 0 [get_ports {code[*]}]

# Bound the reset release
# rst_n is asynchronous to clk, so its path to the registers is held to half a period
# whatever the clock latency, and its removal is not timed against an edge.
set_input_delay 0 -clock clk [get_ports rst_n]
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
