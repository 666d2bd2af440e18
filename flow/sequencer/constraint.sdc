# ------------------------------------------------------------------
# constraint.sdc   sequencer timing, 250 MHz and hit, 5 % derate
# ------------------------------------------------------------------
current_design sequencer

set clock_period 4.0
set host_delay   1.0
set hit_period   1.4
set bit_setup    0.1
set bit_hold     1.0
set run_settle   1.0

# clocks
# Each strobe of the core clocks the hit-domain flops, and the shortest
# self-timed cycle sets the hit period. The two clocks are not timed
# against each other, since clk reads the hit domain through synchronisers
# and ped clears it only while no strobe can come. hit carries no
# uncertainty, since bit and run are given against the strobe that clocks
# them.
create_clock -name clk -period $clock_period [get_ports clk]
create_clock -name hit -period $hit_period   [get_ports hit]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks hit]

# host side
set_input_delay  $host_delay -clock clk [get_ports {rst_n pd_in}]
set_output_delay $host_delay -clock clk [all_outputs]

# core side
# bit changes only between bit_hold after one strobe and bit_setup before
# the next. A strobe can only lower run, which rises from the clk domain
# alone, so only its fall is timed against hit.
set_input_delay  -max [expr {$hit_period - $bit_setup}] -clock hit [get_ports bit]
set_input_delay  -min $bit_hold                         -clock hit [get_ports bit]
set_output_delay [expr {$hit_period - $run_settle}] -clock hit -fall -add_delay [get_ports run]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05
