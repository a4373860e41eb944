vibra-invert track bench
*==============================================================================
* track.sp  phase margin of the peak detector tracking loop
*==============================================================================

.param vdd=2.7 vin=2.0
.param vhi={max(vdd, vin)}

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------

VSUP   VST    0      {vdd}
VHIS   VHI    0      {vhi}
XBIAS  VST    0      VBN    VBP    0      IBOOST BIAS_OK vibra_bias

* detector at rest, with its own filter and loop
XPD    0      VST    VST    0      VBN    VBP    0      PEAK   vibra_peakdet

*------------------------------------------------------------------------------
* Loop under test
*------------------------------------------------------------------------------

* filtered input through the filter resistance
VIN    VINS   0      {vin}
RIN    VINS   VRF    3.2meg
CIN    VRF    0      9.8p

* The inductor closes the loop at DC and opens it at AC. The test signal
* enters the inverting input through the large capacitor.
XLOOP  VRF    RS     INN    HOLD   0      0      VHI    0      VBN    PBL    vibra_peakdet_track
LBRK   HOLD   INN    1e9
CINJ   INJ    INN    1
VAC    INJ    0      dc 0 ac 1

* comparator and step detector on the shifted input and the hold
XCMP   RS     HOLD   BELH   VHI    0      PBL    VBN    vibra_peakdet_comp
CSTEP  HOLD   0      10f

.ac dec 40 1 100meg

.control
set num_threads=1
run
let lg = v(HOLD)/v(INN)
let gdb = db(lg)
let ph = 180/pi*cph(lg)
let fc = -1
let phc = -1000
meas ac fc when gdb=0 fall=1
if fc > 0
  meas ac phc find ph at=$&fc
end
if fc > 0 and phc > -999
  let pm = phc - 360*floor((phc + 180)/360)
  echo "pm_deg = $&pm"
end
.endc

.end
