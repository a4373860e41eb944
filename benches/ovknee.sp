vibra-invert over-voltage knee bench
*==============================================================================
* ovknee.sp  over-voltage knee on a slow rectified ramp
*==============================================================================

.param vdd=2.7

*------------------------------------------------------------------------------
* Storage and bias
*------------------------------------------------------------------------------

VSTORE VSRC   0      pwl(0 0 100u {vdd})
RSTORE VSRC   VST    0.5
CSTORE VST    0      22u

XBIAS  VST    0      VBN    VBP    BOOST  IBOOST BIAS_OK vibra_bias
VBST   BSRC   0      0
RBST   BSRC   BOOST  1k
COK    BIAS_OK 0     5f

*------------------------------------------------------------------------------
* Piezo
*------------------------------------------------------------------------------

* About 0.9 V/ms through the piezo's own impedance, the slope of a 2.5 V
* amplitude near 4.5 V, up to 5.4 V.
VPZ    PN     P2     pwl(0 0 0.5m 0 6.5m 5.4)
CPZ    PN     PC     47n
RPZ    PC     P1     10
RPL    P1     P2     20meg

*------------------------------------------------------------------------------
* Rectifier and its loads
*------------------------------------------------------------------------------

XNVC   P1     P2     VR     VHI    VST    0      VBN    OV     POL    vibra_nvc
XBULK  VST    VR     0      VHI    VWS    0      VBN    vibra_bulksel
XPD    VR     VHI    VST    0      VBN    VBP    RESET  PEAK   vibra_peakdet
VRS    RSSRC  0      0
RRS    RSSRC  RESET  1k

* down shifter inputs
COV    OV     0      5f
CPOL   POL    0      5f
CPK    PEAK   0      10f

*------------------------------------------------------------------------------
* Run and figure
*------------------------------------------------------------------------------

.save v(VR) v(OV) v(VST)
.tran 1u 7m 0 5u

.control
set num_threads=1
run

* The knee is VR where OV crosses half of the storage voltage.
let vs = v(VST)
let vhalf = vs[length(vs) - 1] / 2
let t_knee = -1
meas tran t_knee when v(OV)=$&vhalf rise=1
if t_knee > 0.5e-3
  meas tran v_knee find v(VR) at=$&t_knee
  let ov_knee_v = v_knee
  echo "ov_knee_v = $&ov_knee_v"
end
.endc
.end
