# Wake-up counter constraints
# Times in ns and loads in pF, the units of the harvester Liberty files.

set period 5000000
set all_data_inputs [get_ports {limit[*]}]
set async_inputs [get_ports {sense rst_n}]

# clock at 200 Hz
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 50000 [get_clocks clk]
set_clock_uncertainty -hold 10 [get_clocks clk]

# drivers and loads at the ports
set_driving_cell -lib_cell rulv_buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# derates on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# port budgets against the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 1000000 $all_data_inputs
set_input_delay {*}$outside -min 0 $all_data_inputs
set_output_delay {*}$outside -max 1000000 [get_ports wake]
set_output_delay {*}$outside -min 0 [get_ports wake]

# Bound sense and rst_n, which change with no relation to clk; both enter through synchronisers, so
# hold is not checked on them.
set_max_delay 1000000 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
