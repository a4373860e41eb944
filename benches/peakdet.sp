vibra-invert peak detector block bench
*==============================================================================
* peakdet.sp  detection ratio of the detector alone
*==============================================================================

.param vdd=2.7 vp0=0.8

*------------------------------------------------------------------------------
* Storage node and bias
*------------------------------------------------------------------------------

VSUP   VSRC   0      {vdd}
RST    VSRC   VST    0.5
CST    VST    0      22u

XBIAS  VST    0      VBN    VBP    0      IBOOST BIAS_OK vibra_bias

*------------------------------------------------------------------------------
* Rectified half-wave through the rectifier's output resistance
*------------------------------------------------------------------------------

* 0 at t = 0, 2 vp0 at 8.33 ms. The coil node LX1 rests on its parked
* switch, about 10 ohm to VSS.
VHW    VRIN   0      dc 0 sin({vp0} {vp0} 60 0 0 -90)
RVR    VRIN   VR     4
RLX    LX1    0      10
XBULK  VST    VR     LX1    VHI    VWS    0      VBN    vibra_bulksel

*------------------------------------------------------------------------------
* Reset through the interface driver
*------------------------------------------------------------------------------

* High from the start, as PD_RESET is until READY, so the operating point
* is taken with the detector emptied. Started low, the operating point could
* settle with VR near 0.9 V and the piezo charged.
VRS    RSRC   0      pwl(0 {vdd} 20u {vdd} 21u 0)
RRS    RSRC   RESET  1k

*------------------------------------------------------------------------------
* Detector and its load
*------------------------------------------------------------------------------

* gate load of the interface's down shifter (w=4 and w=2 at l=0.5)
XPD    VR     VHI    VST    0      VBN    VBP    RESET  PEAK   vibra_peakdet
CPK    PEAK   0      10f

*------------------------------------------------------------------------------
* Run and figures
*------------------------------------------------------------------------------

.save v(VR) v(PEAK) v(VST)
.tran 2u 14m 0 10u

.control
set num_threads=1
run
let vhalf = v(VST)[0]/2
let tdet = -1
let vdet = -1
let vmax = -1
meas tran tdet when v(PEAK)=$&vhalf rise=1
meas tran vmax max v(VR) from=0 to=14m
if tdet > 0
  meas tran vdet find v(VR) at=$&tdet
end
if tdet > 0 and vdet > 0 and vmax > 0
  let v_ratio_pct = 100*vdet/vmax
  print v_ratio_pct
end
.endc

.end
