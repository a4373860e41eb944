#==============================================================================
# constraint.sdc  sequencer timing at the 1 MHz host clock
#==============================================================================

current_design vibra_sequencer

set period   1000.0
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]

# Derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# Ports
# The comparator and detector inputs are asynchronous and meet two-flop
# synchronisers or the ZVS and ZCS set pins; a fifth of the period bounds
# them as it bounds the straps and the reset.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X $inputs
set_input_delay  $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.005 [all_outputs]
