*==============================================================================
* sequencer_rtl.spice  sequencer RTL in Icarus through d_cosim
*==============================================================================

* The bridges read and drive at the nominal rail. Each output then passes a
* kit buffer on the real VDDL node, so that the switch and interface inputs see
* the rail and the rail sees the buffers.
.subckt vibra_logic VDDL VSS CLK_L RSTN_L PEAK_L OV_L POL_L ZVS_L ZCS_L RCI_L
+ INV_L0 INV_L1 INV_L2 INV_L3 INV_L4 INV_L5 INV_L6
+ CLKREQ_L BUSY_L RESET_L BOOST_L ARM_L EN_S EN_X1 EN_X2 EN_PA EN_D1 EN_D2

*------------------------------------------------------------------------------
* Bridges and RTL
*------------------------------------------------------------------------------

aread [VSS INV_L6 INV_L5 INV_L4 INV_L3 INV_L2 INV_L1 INV_L0 RCI_L ZCS_L ZVS_L
+ POL_L OV_L PEAK_L RSTN_L CLK_L]
+ [d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] read_bridge
.model read_bridge adc_bridge in_low=0.8 in_high=0.8 rise_delay=1e-10 fall_delay=1e-10

* Vectors run from the most significant bit.
asequencer [d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] null sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vibra_sequencer.vvp"]
+ delay=1e-10

adrive [q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [b_d2 b_d1 b_pa b_x2 b_x1 b_s b_arm b_boost b_reset b_busy b_clkreq] drive_bridge
.model drive_bridge dac_bridge out_low=0 out_high=1.6 t_rise=1n t_fall=1n

*------------------------------------------------------------------------------
* Output buffers on VDDL
*------------------------------------------------------------------------------

xbclkreq b_clkreq VSS VSS VDDL VDDL CLKREQ_L sky130_fd_sc_hd__buf_2
xbbusy   b_busy   VSS VSS VDDL VDDL BUSY_L   sky130_fd_sc_hd__buf_2
xbreset  b_reset  VSS VSS VDDL VDDL RESET_L  sky130_fd_sc_hd__buf_2
xbboost  b_boost  VSS VSS VDDL VDDL BOOST_L  sky130_fd_sc_hd__buf_2
xbarm    b_arm    VSS VSS VDDL VDDL ARM_L    sky130_fd_sc_hd__buf_2
xbs      b_s      VSS VSS VDDL VDDL EN_S     sky130_fd_sc_hd__buf_2
xbx1     b_x1     VSS VSS VDDL VDDL EN_X1    sky130_fd_sc_hd__buf_2
xbx2     b_x2     VSS VSS VDDL VDDL EN_X2    sky130_fd_sc_hd__buf_2
xbpa     b_pa     VSS VSS VDDL VDDL EN_PA    sky130_fd_sc_hd__buf_2
xbd1     b_d1     VSS VSS VDDL VDDL EN_D1    sky130_fd_sc_hd__buf_2
xbd2     b_d2     VSS VSS VDDL VDDL EN_D2    sky130_fd_sc_hd__buf_2

.ends vibra_logic
