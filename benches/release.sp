vibra-invert detector release bench
*==============================================================================
* release.sp  detector released on an inverted residual
*==============================================================================

* VR as a conversion with RCI on leaves it: the peak, extraction through the
* NVC down to its residual, the inversion through zero to the inverted
* residual, then SETTLE with RESET high. The next half-wave then rises by
* dv, rests for a few ms and falls slowly. The detector must stay quiet up
* to the fall and fire early in it.
.param vdd=2.7 vpeak=3.25 vres=1.3 vinv=1.07 dv=1.0
.param tconv=10u  text={tconv+34u}  tinv={text+38u}  tzero={tinv+34u}
.param tend={tzero+34u}  trel={tend+16u}
.param trise=4m  trest=3m  slope=100
.param tflat={trel+trise}  tfall={tflat+trest}  tstop={tfall+2m}

*------------------------------------------------------------------------------
* Storage node and bias
*------------------------------------------------------------------------------

VSUP   VSRC   0      {vdd}
RST    VSRC   VST    0.5
CST    VST    0      22u
XBIAS  VST    0      VBN    VBP    0      IBOOST BIAS_OK vibra_bias

*------------------------------------------------------------------------------
* Rectified piezo voltage through the NVC's output resistance
*------------------------------------------------------------------------------

* The rise after the release is half a cosine of dv in trise, in twelve
* segments, and the fall a slow ramp of slope V/s.
VRSRC  VRIN   0      pwl(0 {vpeak} {tconv} {vpeak} {text} {vres} {tinv} {vres}
+                        {tzero} 0 {tend} {vinv} {trel} {vinv}
+                        {trel+1*trise/12} {vinv+dv*0.01704} {trel+2*trise/12} {vinv+dv*0.06699} {trel+3*trise/12} {vinv+dv*0.14645}
+                        {trel+4*trise/12} {vinv+dv*0.25000} {trel+5*trise/12} {vinv+dv*0.37059} {trel+6*trise/12} {vinv+dv*0.50000}
+                        {trel+7*trise/12} {vinv+dv*0.62941} {trel+8*trise/12} {vinv+dv*0.75000} {trel+9*trise/12} {vinv+dv*0.85355}
+                        {trel+10*trise/12} {vinv+dv*0.93301} {trel+11*trise/12} {vinv+dv*0.98296} {trel+12*trise/12} {vinv+dv*1.00000}
+                        {tfall} {vinv+dv} {tstop} {vinv+dv-slope*(tstop-tfall)})
RVR    VRIN   VR     4
XBULK  VST    VR     0      VHI    VWS    0      VBN    vibra_bulksel

*------------------------------------------------------------------------------
* Reset through the interface driver
*------------------------------------------------------------------------------

VRS    RSRC   0      pwl(0 0 {tend} 0 {tend+5n} {vdd} {trel} {vdd} {trel+5n} 0)
RRS    RSRC   RESET  1k

*------------------------------------------------------------------------------
* Detector and its load
*------------------------------------------------------------------------------

XPD    VR     VHI    VST    0      VBN    VBP    RESET  PEAK   vibra_peakdet
CPK    PEAK   0      10f

*------------------------------------------------------------------------------
* Run and figures
*------------------------------------------------------------------------------

.save v(PEAK) v(VST) v(xpd.vrf) v(xpd.rs) v(xpd.hold)
.tran 1u {tstop} 0 10u
.csparam trel={trel}
.csparam tfall={tfall}

.control
set num_threads=1
run
let vhalf = v(VST)[0]/2
let tpeak = -1
meas tran tpeak when v(PEAK)=$&vhalf rise=1 td=$&trel
let trest_from = tfall - 1m
let rest_rs = -1e9
let rest_hold = -1e9
meas tran rest_rs avg v(xpd.rs) from=$&trest_from to=$&tfall
meas tran rest_hold avg v(xpd.hold) from=$&trest_from to=$&tfall
if rest_rs > -1e6 and rest_hold > -1e6
  let rest_offset_mv = 1000*(rest_rs - rest_hold)
  print rest_offset_mv
end
if tpeak > 0
  let early_fires = 0
  if tpeak < tfall
    let early_fires = 1
  end
  print early_fires
  if tpeak > tfall
    meas tran vrf_rest find v(xpd.vrf) at=$&tfall
    meas tran vrf_fire find v(xpd.vrf) at=$&tpeak
    let trip_margin_mv = 1000*(vrf_rest - vrf_fire)
    print trip_margin_mv
  end
end
.endc

.end
