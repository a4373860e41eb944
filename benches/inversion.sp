direct switch inversion of a piezo residual
*==============================================================================
* inversion.sp  residual charge inversion through the direct switches
*==============================================================================

.param vdd=2.2 vres=1.5
.param tinv=68u
.param tstart=5u
.param tend={tstart+tinv}
.param tstop={tend+5u}

*------------------------------------------------------------------------------
* Storage, logic rail and piezo
*------------------------------------------------------------------------------

VSUP SUP 0 {vdd}
RSUP SUP VST 0.5
CST  VST 0 22u

VDDL VDDL 0 1.6

* source at 0 V, residual held by CP as the initial condition
VP0  PZ P2 0
CP   PZ PC 47n
RPS  PC P1 10
RPP  P1 P2 20meg
.ic v(P1)={vres} v(P2)=0 v(PC)={vres} v(PZ)=0

*------------------------------------------------------------------------------
* Coil
*------------------------------------------------------------------------------

LCOIL LX1 LM 10m
RCOIL LM  LX2 23
CCOIL LX1 LX2 30p

*------------------------------------------------------------------------------
* Rectifier, bulk selector, bias and switches
*------------------------------------------------------------------------------

XNVC  P1 P2 VR VHI VST 0 VBN OV POL vibra_nvc
XBULK VST VR LX1 VHI VWS 0 vibra_bulksel
XBIAS VST 0 VBN VBP BOOST IBOOST BIAS_OK vibra_bias
XSW   P1 P2 VR LX1 LX2 VST VHI VWS VDDL 0 READY
+     EN_S EN_X1 EN_X2 EN_PA EN_D1 EN_D2 vibra_switches

* interface inputs as next stages
COV  OV      0 5f
CPOL POL     0 5f
COK  BIAS_OK 0 5f
XLP  0 VBP IBOOST VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLB  0 IBOOST VST VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VBST BSRC 0 0
RBST BSRC BOOST 1k

*------------------------------------------------------------------------------
* Enables in sequencer order
*------------------------------------------------------------------------------

* PARK, FREEWHEEL, then EN_D1 alone for INV_LEN cycles, then FREEWHEEL
VRDY RSRC 0 PWL(0 0 1u 0 {1u+5n} {vdd})
RRDY RSRC READY 1k
VX1  SX1 0 PWL(0 1.6 {tstart} 1.6 {tstart+5n} 0 {tend} 0 {tend+5n} 1.6)
VX2  SX2 0 PWL(0 1.6 {tstart} 1.6 {tstart+5n} 0 {tend} 0 {tend+5n} 1.6)
VD1  SD1 0 PWL(0 0 {tstart} 0 {tstart+5n} 1.6 {tend} 1.6 {tend+5n} 0)
VS   SS  0 0
VPA  SPA 0 0
VD2  SD2 0 0
RX1  SX1 EN_X1 1k
RX2  SX2 EN_X2 1k
RD1  SD1 EN_D1 1k
RS   SS  EN_S  1k
RPA  SPA EN_PA 1k
RD2  SD2 EN_D2 1k

*------------------------------------------------------------------------------
* Analysis and figures
*------------------------------------------------------------------------------

.tran 20n {tstop} 0 20n
.save v(P1) v(P2) v(LX1) v(LX2) i(LCOIL)

.meas tran v_start find par('v(P1)-v(P2)') at={tstart-100n}
.meas tran v_end   find par('v(P1)-v(P2)') at={tend+2u}
.meas tran k_ratio param='abs(v_end)/abs(v_start)'

* direct pair at the current peak, a quarter period into the inversion
.meas tran i_peak   find i(LCOIL) at={tstart+tinv/2}
.meas tran v_ma1    find par('v(P1)-v(LX1)') at={tstart+tinv/2}
.meas tran v_mb2    find par('v(LX2)-v(P2)') at={tstart+tinv/2}
.meas tran r_on_ma1_ohm param='v_ma1/i_peak'
.meas tran r_on_mb2_ohm param='v_mb2/i_peak'

.end
