vibra-invert detect bench
*==============================================================================
* detect.sp  peak detection ratio, no extraction
*==============================================================================

.param vdd=2.7 vp0=0.8

*------------------------------------------------------------------------------
* Storage node
*------------------------------------------------------------------------------

VSUP   VSRC   0      {vdd}
RST    VSRC   VST    0.5
CST    VST    0      22u

*------------------------------------------------------------------------------
* Piezo
*------------------------------------------------------------------------------

* Source at its trough at t = 0. The operating point leaves vp0 on CP, so the
* piezo starts empty and the half-wave runs from 0 to 2 vp0 at 8.33 ms.
VPZ    PN2    P2     dc 0 sin(0 {vp0} 60 0 0 -90)
CPZ    PN1    PN2    47n
RPZ    P1     PN1    10
RPL    P1     P2     20meg

*------------------------------------------------------------------------------
* Reset through the driver impedance
*------------------------------------------------------------------------------

* High from the start, as PD_RESET is until READY, so the operating point
* is taken with the detector emptied. Started low, the operating point could
* settle with VR near 0.9 V and the piezo charged.
VRS    RSRC   0      pwl(0 {vdd} 20u {vdd} 21u 0)
RRS    RSRC   RESET  1k

*------------------------------------------------------------------------------
* Blocks
*------------------------------------------------------------------------------

XBIAS  VST    0      VBN    VBP    0      IBOOST BIAS_OK vibra_bias
XNVC   P1     P2     VR     VHI    VST    0      VBN    OV     POL    vibra_nvc
XBULK  VST    VR     0      VHI    VWS    0      VBN    vibra_bulksel
XPD    VR     VHI    VST    0      VBN    VBP    RESET  PEAK   vibra_peakdet

* next stage, down shifter input
CPK    PEAK   0      10f

.save v(P1) v(P2) v(PEAK) v(VST)
* A 10 us ceiling on the step moved the ratio by 0.02 % against the 2 us
* default and takes a third of the time.
.tran 2u 14m 0 10u

.control
set num_threads=1
run
let vdiff = abs(v(P1)-v(P2))
let vhalf = v(VST)[0]/2
let tdet = -1
let vdet = -1
let vmax = -1
meas tran tdet when v(PEAK)=$&vhalf rise=1
meas tran vmax max vdiff from=0 to=14m
if tdet > 0
  meas tran vdet find vdiff at=$&tdet
end
if tdet > 0 and vdet > 0 and vmax > 0
  let ratio = 100*vdet/vmax
  echo "v_ratio_pct = $&ratio"
end
.endc

.end
