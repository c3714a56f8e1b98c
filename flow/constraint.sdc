# Sequencer timing

set clock_period 10000.0
set io_share 0.2

# Define the clock
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Constrain the inputs and outputs
# blank, pd_req and rst_n are asynchronous to clk, and the controls drive the
# switch inverters inside the channel, so a fifth of the period is given on each side.
set_input_delay [expr {$clock_period * $io_share}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clock_period * $io_share}] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs -no_clocks]
set_load 0.05 [all_outputs]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
