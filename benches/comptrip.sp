vibra-invert detector comparator trip bench
*==============================================================================
* comptrip.sp  trip point of the detector comparator
*==============================================================================

* INN holds the level a hold would have. INP, the shifted input, starts
* 30 mV above it and falls at 10 V/s, slow against the comparator, so the
* difference at the output edge is its static trip point.
.param vdd=2.7 vhold=1.2

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------

VSUP   VST    0      {vdd}
XBIAS  VST    0      VBN    VBP    0      IBOOST BIAS_OK vibra_bias

* local pMOS bias of the detector, as the tracking loop makes it
XMPB   PBL    PBL    VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPBS  PBL    VBN    0      0     sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

*------------------------------------------------------------------------------
* Inputs through the follower and hold impedances
*------------------------------------------------------------------------------

VINN   NSRC   0      {vhold}
RINN   NSRC   INN    1meg
CINN   INN    0      5p
VINP   PSRC   0      pwl(0 {vhold+0.03} 1m {vhold+0.03} 8m {vhold-0.04})
RINP   PSRC   INP    100k

*------------------------------------------------------------------------------
* Comparator and its load
*------------------------------------------------------------------------------

XCMP   INP    INN    OUT    VST    0      PBL    VBN    vibra_peakdet_comp
CLOAD  OUT    0      5f

.save v(INP) v(INN) v(OUT) v(VST)
.tran 2u 8m 0 5u

.control
set num_threads=1
run
let vhalf = v(VST)[0]/2
let tout = -1
meas tran tout when v(OUT)=$&vhalf rise=1 td=1m
if tout > 0
  meas tran vinp_trip find v(INP) at=$&tout
  meas tran vinn_trip find v(INN) at=$&tout
  let trip_mv = 1000*(vinn_trip - vinp_trip)
  print trip_mv
end
.endc

.end
