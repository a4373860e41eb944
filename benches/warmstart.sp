vibra-invert warm-start bench
*==============================================================================
* warmstart.sp  first detection after release on a steady swing
*==============================================================================

.param vdd=2.7 vp0=2.0 phase=0.75
.param frac={phase}
.param trel={16.667m + frac*8.333m}
.csparam trel={trel}

*------------------------------------------------------------------------------
* Storage node
*------------------------------------------------------------------------------

VSUP   VSRC   0      {vdd}
RST    VSRC   VST    0.5
CST    VST    0      22u

*------------------------------------------------------------------------------
* Piezo
*------------------------------------------------------------------------------

* Source and CP both at zero at t = 0, so the piezo swings symmetrically
* between -vp0 and vp0 from the start, as it does once the vibration is
* steady and nothing has been extracted.
VPZ    PN2    P2     dc 0 sin(0 {vp0} 60 0 0 0)
CPZ    PN1    PN2    47n
RPZ    P1     PN1    10
RPL    P1     P2     20meg

*------------------------------------------------------------------------------
* Release through the driver impedance
*------------------------------------------------------------------------------

* The detector is held in reset from the start until trel, a fraction phase of the third
* half-wave after its zero crossing, as it is until READY at power-up.
VRS    RSRC   0      pwl(0 {vdd} {trel} {vdd} {trel+1u} 0)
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

*------------------------------------------------------------------------------
* Run and figures
*------------------------------------------------------------------------------

.save v(PEAK) v(VST)
.tran 2u 48m 0 10u

* The maxima of |V(P1) - V(P2)| fall at (2k + 1)/240 s. A maximum counts as
* missed when it lies after the release and more than 1 ms before the first
* PEAK, which is longer than the detector's lag at any amplitude.
.control
set num_threads=1
run
let vhalf = v(VST)[0]/2
let tdet = -1
meas tran tdet when v(PEAK)=$&vhalf rise=1 from=$&trel
if tdet > 0
  let before = ceil((240*(tdet - 1m) - 1)/2)
  let passed = ceil((240*trel - 1)/2)
  let missed = before - passed
  if missed < 0
    let missed = 0
  end
  let tfirst = 1000*tdet
  echo "t_first_ms = $&tfirst"
  echo "missed_peaks = $&missed"
end
.endc

.end
