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
XBULK VST VR LX1 VHI VWS 0 VBN vibra_bulksel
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
* Run and figures
*------------------------------------------------------------------------------

.tran 20n {tstop} 0 20n
.save v(P1) v(P2) v(LX1) v(LX2) i(LCOIL)

.csparam tstart={tstart}
.csparam tend={tend}
.csparam tinv={tinv}
.csparam vres={vres}

.control
set num_threads=1
run
let vpiezo = v(P1)-v(P2)
let vma1 = v(P1)-v(LX1)
let vmb2 = v(LX2)-v(P2)
let t_before = tstart - 100n
let t_after = tend + 2u
let t_quarter = tstart + tinv/2

* Each reading starts far out of range, because a failed meas keeps it.
let v_start = 1e9
let v_end = 1e9
let i_max = -1e9
meas tran v_start find vpiezo at=$&t_before
meas tran v_end find vpiezo at=$&t_after
meas tran i_max max i(LCOIL) from=$&tstart to=$&tend

* Both figures need the residual to hold its initial condition when the
* pair closes, or they describe some other start. The sign of k is kept, so
* that a residual left as it was gives about -1. EN_D1 drives the coil from
* P1 to P2, so the inversion current is positive in LCOIL and a pair that
* never closes leaves its maximum near 0.
if abs(v_start - vres) < 0.05*vres
  if abs(v_end) < 1e6
    let k_ratio = -v_end/v_start
    print k_ratio
  end
  if i_max > -1e6
    let i_peak_ma = 1e3*i_max
    print i_peak_ma
  end
end

* direct pair resistance at the current peak, a quarter period in
let i_quarter = -1e9
let v_ma1 = 1e9
let v_mb2 = 1e9
meas tran i_quarter find i(LCOIL) at=$&t_quarter
meas tran v_ma1 find vma1 at=$&t_quarter
meas tran v_mb2 find vmb2 at=$&t_quarter
if i_quarter > 0.5m and abs(v_ma1) < 1e6 and abs(v_mb2) < 1e6
  let r_on_ma1_ohm = v_ma1/i_quarter
  let r_on_mb2_ohm = v_mb2/i_quarter
  print r_on_ma1_ohm r_on_mb2_ohm
end
.endc

.end
