###############################################################################
# Created by write_sdc
###############################################################################
current_design vibra_sequencer
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 1000.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {inv_len[0]}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {inv_len[1]}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {inv_len[2]}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {inv_len[3]}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {inv_len[4]}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {inv_len[5]}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {inv_len[6]}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {ov}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {peak}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {pol}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {rci_en}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {rst_n}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {zcs}]
set_input_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {zvs}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {boost}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {busy}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {clkreq}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {en_d1}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {en_d2}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {en_pa}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {en_s}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {en_x1}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {en_x2}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {pd_reset}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {zcs_arm}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0050 [get_ports {boost}]
set_load -pin_load 0.0050 [get_ports {busy}]
set_load -pin_load 0.0050 [get_ports {clkreq}]
set_load -pin_load 0.0050 [get_ports {en_d1}]
set_load -pin_load 0.0050 [get_ports {en_d2}]
set_load -pin_load 0.0050 [get_ports {en_pa}]
set_load -pin_load 0.0050 [get_ports {en_s}]
set_load -pin_load 0.0050 [get_ports {en_x1}]
set_load -pin_load 0.0050 [get_ports {en_x2}]
set_load -pin_load 0.0050 [get_ports {pd_reset}]
set_load -pin_load 0.0050 [get_ports {zcs_arm}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {ov}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {peak}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {pol}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rci_en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {zcs}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {zvs}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {inv_len[6]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {inv_len[5]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {inv_len[4]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {inv_len[3]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {inv_len[2]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {inv_len[1]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {inv_len[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
