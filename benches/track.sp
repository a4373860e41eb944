vibra-invert track bench
*==============================================================================
* track.sp  phase margin of the drawn detector's tracking loop at rest
*==============================================================================

.param vdd=2.7 vin=2.0

*------------------------------------------------------------------------------
* Supply, bias and bulk selector
*------------------------------------------------------------------------------

VSUP   VST    0      {vdd}

XBIAS  VST    0      VBN    VBP    0      IBOOST BIAS_OK vibra_bias

* The coil node LX1 rests on its parked switch, about 10 ohm to VSS.
RLX    LX1    0      10
XBULK  VST    VR     LX1    VHI    VWS    0      VBN    vibra_bulksel

*------------------------------------------------------------------------------
* Steady input through the rectifier's output resistance
*------------------------------------------------------------------------------

VIN    VRIN   0      dc {vin} ac 1
RVR    VRIN   VR     4

*------------------------------------------------------------------------------
* Detector at rest, and its load
*------------------------------------------------------------------------------

* RESET low through the interface driver, PEAK on the down shifter's gates
VRS    RSRC   0      0
RRS    RSRC   RESET  1k
XPD    VR     VHI    VST    0      VBN    VBP    RESET  PEAK   vibra_peakdet
CPK    PEAK   0      10f

* The hold-off timer is a capacitor charged by nA, so the operating point
* can land with it empty, PRESET high and the hold tied to RS. A transient
* leaves that state about 200 us after RESET falls, so the timer is started
* full, as it is at every maximum. Without the filter's nodeset the
* operating point can fail and fall back to a transient one that ends
* before the filter has settled.
.nodeset v(xpd.timer)={vdd} v(xpd.vrf)={vin}

*------------------------------------------------------------------------------
* Loop gain from the closed loop
*------------------------------------------------------------------------------

* The loop is not broken inside the drawn block. With the hold following
* the shifted input as H = v(hold)/v(rs) = T/(1 + T), the loop gain is
* T = H/(1 - H).
.control
set num_threads=1
op
let preset = v(xpd.preset)
let timer = v(xpd.timer)
let offset = v(xpd.rs) - v(xpd.hold)
let rest_offset_mv = 1000*offset
print rest_offset_mv
* resting state: filter settled, hold-off over, valley sink off, hold
* just below the shifted input
let settled = abs(v(xpd.vrf) - v(VR))
let valley = v(xpd.valley)
let at_rest = 0
if preset < 0.5 and valley < 0.5 and timer > 0.5*v(VST) and settled < 0.01 and offset > 0 and offset < 0.03
  let at_rest = 1
end
ac dec 100 1 10meg
let h = v(xpd.hold)/v(xpd.rs)
let lg = h/(1 - h)
let gdb = db(lg)
let ph = 180/pi*cph(lg)
let fc = -1
let phc = -1000
meas ac fc when gdb=0 fall=1
if fc > 0
  meas ac phc find ph at=$&fc
end
let at_rest = op1.at_rest
if at_rest = 1 and fc > 0 and phc > -999
  let pm = phc + 180 - 360*floor((phc + 360)/360)
  let fc_hz = fc
  print fc_hz
  echo "pm_deg = $&pm"
end
.endc

.end
