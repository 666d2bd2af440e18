# ------------------------------------------------------------------
# constraint.sdc   sequencer timing, 250 MHz with 5 % derate
# ------------------------------------------------------------------
current_design sequencer

set clock_period 4.0
set core_settle  3.25
set host_delay   1.0

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# hit and bit settle late in the period at the slow corner, after the strobe
set_input_delay  $core_settle -clock clk [get_ports {hit bit}]
set_input_delay  $host_delay  -clock clk [get_ports {rst_n pd_in}]
set_output_delay $host_delay  -clock clk [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05
