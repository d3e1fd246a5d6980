#------------------------------------------------------------------------------
# constraint.sdc  sequencer timing at 1 MHz
#------------------------------------------------------------------------------

set period 1000.0
set budget [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition  0.5  [get_clocks clk]

# blank and rst_n are asynchronous and each enters a two-flop synchroniser.
# They keep the same budget as a synchronous input, which is easily met at
# this period, so that no path is left untimed.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay  $budget -clock clk $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs

# Switch controls drive the hold network's own inverters
set_output_delay $budget -clock clk [all_outputs]
set_load 0.05 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05
