vibra-invert model bench, detector fall and OV knee

*==============================================================================
* detect.sp  PEAK, OV knee and VR load on one rise
*==============================================================================

* The 2.5 V amplitude takes the piezo from 0 to 5.0 V, through every level
* that the model's rise needs and the OV knee, and over a maximum whose fall
* at PEAK is that of any lower amplitude (81 to 84 mV from 0.8 to 2.0 V in
* the detect bench at tt). The piezo current less the 20 Mohm leak is the
* load of the rectified node, which the VHI domain joins once VR passes VST.
.param vdd=2.7 vp0=2.5

*------------------------------------------------------------------------------
* Storage node and piezo
*------------------------------------------------------------------------------

VSUP   VSRC   0      {vdd}
RST    VSRC   VST    0.5
CST    VST    0      22u

VPZ    PN2    P2     dc 0 sin(0 {vp0} 60 0 0 -90)
CPZ    PN1    PN2    47n
RPZ    P1     PN1    10
RPL    P1     P2     20meg

* high from the start, as PD_RESET is until READY
VRS    RSRC   0      pwl(0 {vdd} 20u {vdd} 21u 0)
RRS    RSRC   RESET  1k

*------------------------------------------------------------------------------
* Blocks
*------------------------------------------------------------------------------

XBIAS  VST    0      VBN    VBP    0      IBOOST BIAS_OK vibra_bias
XNVC   P1     P2     VR     VHI    VST    0      VBN    OV     POL    vibra_nvc
XBULK  VST    VR     0      VHI    VWS    0      VBN    vibra_bulksel
XPD    VR     VHI    VST    0      VBN    VBP    RESET  PEAK   vibra_peakdet

* down shifter inputs
CPK    PEAK   0      10f
COV    OV     0      5f
CPOL   POL    0      5f

*------------------------------------------------------------------------------
* Run
*------------------------------------------------------------------------------

.save v(P1) v(P2) v(VR) v(PEAK) v(OV) v(VST) i(VPZ)
.tran 2u 9.6m 0 10u

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata detect.dat v(P1) v(P2) v(VR) v(PEAK) v(OV) v(VST) i(VPZ)
.endc
.end
