logic rail under clocked load
*==============================================================================
* vddl.sp  logic rail under clocked load
*==============================================================================

.param vdd=2.7 vclk=1.6
.param tsettle=0.6m tburst=0.8m tstop=1.15m

*------------------------------------------------------------------------------
* Storage node
*------------------------------------------------------------------------------

VSUP SUP 0 PWL(0 0 10u {vdd})
RSUP SUP VST 0.5
CSTORE VST 0 22u
VGROUND VSS 0 0

*------------------------------------------------------------------------------
* Bias and regulator
*------------------------------------------------------------------------------

VBST BSRC 0 0
RBST BSRC BOOST 1k
XBIAS VST VSS VBN VBP BOOST IBOOST BIAS_OK vibra_bias
XVDDL VST VDDL VBN VBP VSS vibra_vddl

*------------------------------------------------------------------------------
* Clocked load
*------------------------------------------------------------------------------

* Eight toggle flip-flops and a clock buffer into 0.4 pF stand in for the
* charge per cycle of the sequencer (0.94 pC at tt, as 32 toggle flip-flops).
* The clock runs at 1 MHz for one burst of 200 us.
VCLK CLKSRC 0 PULSE(0 {vclk} {tburst} 5n 5n 495n 1u 200)
RCLK CLKSRC CLKIN 1k
XCKBUF CLKIN VSS VSS VDDL VDDL CLKB sky130_fd_sc_hd__clkbuf_4
XCLOAD CLKB VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XFF0 CLKB Q0N VSS VSS VDDL VDDL Q0 Q0N sky130_fd_sc_hd__dfxbp_1
XFF1 CLKB Q1N VSS VSS VDDL VDDL Q1 Q1N sky130_fd_sc_hd__dfxbp_1
XFF2 CLKB Q2N VSS VSS VDDL VDDL Q2 Q2N sky130_fd_sc_hd__dfxbp_1
XFF3 CLKB Q3N VSS VSS VDDL VDDL Q3 Q3N sky130_fd_sc_hd__dfxbp_1
XFF4 CLKB Q4N VSS VSS VDDL VDDL Q4 Q4N sky130_fd_sc_hd__dfxbp_1
XFF5 CLKB Q5N VSS VSS VDDL VDDL Q5 Q5N sky130_fd_sc_hd__dfxbp_1
XFF6 CLKB Q6N VSS VSS VDDL VDDL Q6 Q6N sky130_fd_sc_hd__dfxbp_1
XFF7 CLKB Q7N VSS VSS VDDL VDDL Q7 Q7N sky130_fd_sc_hd__dfxbp_1

.tran 5n {tstop} 0 1u
.save v(VDDL)
.meas tran vddl_min_v min v(VDDL) from={tsettle} to={tstop}
.meas tran vddl_max_v max v(VDDL) from={tsettle} to={tstop}

.end
