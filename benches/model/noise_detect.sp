vibra-invert model bench, detector comparator and hold noise

*==============================================================================
* noise_detect.sp  detector comparator and hold noise near PEAK
*==============================================================================

* The loop and the comparator are the schematics of the detector's file,
* fed from VR through the filter, with VR at the peak of a 1.0 V half-wave
* with RCI on. First the loop tracks the peak, and the noise of the hold is
* what the charger leaves on it when it lets go. Then the hold is kept at
* that level and VR falls, and the comparator is biased 15 mV (in VR) before
* its static trip, on the branch it holds before PEAK. There its first stage
* still follows the falling input, and the gain and noise from VR to the
* first stage's outputs are taken.
.param vdd=2.7 vpk=3.0 margin=15m
.param vpd={max(vdd, vpk)}

*------------------------------------------------------------------------------
* Storage, bias and local supply
*------------------------------------------------------------------------------

VSTORE VSRC   0      {vdd}
RSTORE VSRC   VST    0.5
CSTORE VST    0      22u

* BOOST is low until EXTRACT.
XBIAS  VST    0      VBN    VBP    0      IBOOST BIAS_OK vibra_bias
COK    BIAS_OK 0     5f

* VPD is the higher of VHI and VR in the detector, here VR at the peak.
VPDS   VPD    0      {vpd}

*------------------------------------------------------------------------------
* Filter, loop and comparator
*------------------------------------------------------------------------------

VIN    VR     0      dc {vpk} ac 1

* 3.2 Mohm and 9.8 pF of the detector's filter, in four segments
XRF1   VR     NF1    0      sky130_fd_pr__res_high_po w=0.35 l=848
XRF2   NF1    NF2    0      sky130_fd_pr__res_high_po w=0.35 l=848
XRF3   NF2    NF3    0      sky130_fd_pr__res_high_po w=0.35 l=848
XRF4   NF3    VRF    0      sky130_fd_pr__res_high_po w=0.35 l=848
XCF1   VRF    0      sky130_fd_pr__cap_mim_m3_1 w=24.5 l=25
XCF2   VRF    0      sky130_fd_pr__cap_mim_m3_1 w=24.5 l=25
XCF3   VRF    0      sky130_fd_pr__cap_mim_m3_1 w=24.5 l=25
XCF4   VRF    0      sky130_fd_pr__cap_mim_m3_1 w=24.5 l=25
XCF5   VRF    0      sky130_fd_pr__cap_mim_m3_1 w=24.5 l=25
XCF6   VRF    0      sky130_fd_pr__cap_mim_m3_1 w=24.5 l=25
XCF7   VRF    0      sky130_fd_pr__cap_mim_m3_1 w=24.5 l=25
XCF8   VRF    0      sky130_fd_pr__cap_mim_m3_1 w=24.5 l=25

XTRACK VRF    RS     HOLD   HOLD   0      0      VPD    0      VBN    PBL    vibra_peakdet_track
XCMP   RS     HOLD   BELH   VPD    0      PBL    VBN    vibra_peakdet_comp

* level shifter input, as in the detector
XMBP1  BELN   BELH   VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN1  BELN   BELH   0      0     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RHOLD is open while the loop tracks, and then keeps the hold quiet at its
* tracked level while the input falls, since the hold's noise is taken from
* the tracking run. Open, its noise is far below that of the droop sink.
VHOLD  HSRC   0      0
RHOLD  HSRC   HOLD   1e15

* the margin, for the control section
VMARG  MARGIN 0      {margin}

*------------------------------------------------------------------------------
* Run
*------------------------------------------------------------------------------

* KLU breaks .noise, so the sparse solver is used. The node set starts the
* comparator on the branch it holds while the input is above the hold.
.options sparse
.nodeset v(xcmp.na)=0.05 v(xcmp.nb)=0.45

.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames

* Loop tracking the peak
op
let value = v(vr)
set top = "$&value"
let value = v(hold)
set held = "$&value"
let value = v(margin)
set margin = "$&value"
let value = v(vpd) / 2
set half = "$&value"
ac dec 20 0.1 1g
let gain = mag(v(hold))
wrdata hold_ac.dat gain
noise v(hold) vin dec 20 0.1 1g 1
print all > hold_parts.txt
setplot previous
wrdata hold_noise.dat inoise_spectrum onoise_spectrum

* Static trip by bisection of VR with the hold kept, where BELH rises. A
* DC sweep needs gmin stepping at most points under the HSPICE
* compatibility that the bench runs with, at forty times the cost.
alter vhold dc = $held
alter rhold = 1
let value = $top - 5m
set high = "$&value"
let value = $top - 60m
set low = "$&value"
alter vin dc = $high
op
set found = 0
if v(belh) < $half
  alter vin dc = $low
  op
  if v(belh) > $half
    set found = 1
  end
end
repeat 12
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vin dc = $middle
  op
  if v(belh) > $half
    set low = $middle
  else
    set high = $middle
  end
end

* Comparator before PEAK, on its branch. Without it no table is written,
* and the bench fails.
if $found eq 1
  let bias = $high + $margin
  echo "detector static trip $high V, biased at $&bias V"
  alter vin dc = $&bias
  op
  if v(belh) < $half
    ac dec 20 0.1 1g
    let gain = mag(v(xcmp.nb) - v(xcmp.na))
    wrdata detect_ac.dat gain
    noise v(xcmp.nb, xcmp.na) vin dec 20 0.1 1g 1
    print all > detect_parts.txt
    setplot previous
    wrdata detect_noise.dat inoise_spectrum onoise_spectrum
  end
end
.endc
.end
