# Calibration FSM constraints

source /opt/signoff/sdc.tcl

# Clocks
create_clock -name clk_ref -period 31.25 [get_ports clk_ref]
create_clock -name presc -period 5.714 [get_ports presc]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# PRESC comes from the prescaler and has no phase relation to CLK_REF. The
# paths between them are kept, because a plain clock group drops every bound
# set below.
set_clock_groups -asynchronous -allow_paths -group [get_clocks clk_ref] -group [get_clocks presc]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Drivers and loads
set inputs [get_ports {rst_n window[*] target[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

# Port budgets against the tree
set outside [at_mean_arrival clk_ref]
set_input_delay {*}$outside -max 6.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 6.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The counters are read without a synchroniser because they have stopped by
# then. The gate fell through both synchroniser stages before the capture, and
# their value is static when it is sampled. The capture comes 62.5 ns after
# the gate falls and the last count lands within two PRESC periods, which
# leaves at least 40 ns for PRESC down to 89 MHz, below the lowest band.
set counters [get_cells {rise_count* fall_count*}]
set_max_delay 40 -ignore_clock_latency -from $counters -to [get_clocks clk_ref]
set_false_path -hold -from $counters -to [get_clocks clk_ref]

# The clear reaches the counters' asynchronous resets from the reference
# domain. It is released while the synchronised gate still holds both
# counters, so its recovery and removal against PRESC are not timed.
set_false_path -from [get_cells clear*] -to $counters

# Bound the gate into the first synchroniser stages to under one PRESC
# period, so that the latency above stays two periods
set first_stages [get_cells {rise_sync*0* fall_sync*0*}]
set_max_delay 5 -ignore_clock_latency -from [get_cells gate*] -to $first_stages
set_false_path -hold -from [get_cells gate*] -to $first_stages

# The reset release meets no PRESC edge, because presc_en is low in reset and
# the prescaler is stopped. The bound keeps the reset tree short.
set presc_registers [all_registers -clock presc]
set_max_delay 20 -ignore_clock_latency -from [get_ports rst_n] -to $presc_registers
set_false_path -hold -from [get_ports rst_n] -to $presc_registers
