vibra-invert VHI selector bench
*==============================================================================
* vhi.sp  VHI against max(VST, VR), crossings and a dwell at VST
*==============================================================================

.param vdd=2.7
.param vlow={vdd-0.6} vhigh={vdd+0.6} vpeak={vdd+1.0}
.param tup=0.3m tdown=2.3m
.param tquarter=34u ttransfer=15u

* The slow rise parks VR at VST - vdwell, creeps up to VST + vdwell, parks,
* creeps back and parks again, each for tdwell. While it creeps the piezo
* still drives about 1.4 uA into VR, as it does near a peak just above VST. A
* selector without a clean decision chatters there. The cases after it start
* tins later.
.param vdwell=3m tdwell=0.2m
.param slope={vhigh/(tdown-tup)}
.param tdw1={tup+(vdd-vdwell)/slope} tdw2={tdw1+tdwell}
.param tdw3={tdw2+tdwell} tdw4={tdw3+tdwell}
.param tdw5={tdw4+tdwell} tdw6={tdw5+tdwell}
.param tins={tdw6-tdw1}
.param tfast={4.3m+tins} text={4.4m+tins} tstop={4.6m+tins}
.csparam tup={tup} tdw1={tdw1} tdw6={tdw6}
.csparam tfast={tfast} text={text} tstop={tstop}

*------------------------------------------------------------------------------
* Storage and logic rail
*------------------------------------------------------------------------------

* The storage ramps once, so that the bias starts as it does in silicon.
VSTORE VSRC   0      pwl(0 0 100u {vdd})
RSTORE VSRC   VST    0.5
CSTORE VST    0      22u

XBIAS  VST    0      VBN    VBP    BOOST  IBOOST BIAS_OK vibra_bias
* The logic rail only references the enable shifters here, so a source
* through its regulator's output resistance stands in for it.
VLOG   LSRC   0      pwl(0 0 100u 1.6)
RLOG   LSRC   VDDL   1k
CLOG   VDDL   0      10p
VBST   BSRC   0      0
RBST   BSRC   BOOST  1k

*------------------------------------------------------------------------------
* Piezo
*------------------------------------------------------------------------------

* Slow rise and fall through VST at the slope of a 60 Hz half-wave, with the
* dwell on the rise, then a fast rise to the peak that the extraction below
* empties.
VPZ    PN     P2     pwl(0 0 {tup} 0 {tdw1} {vdd-vdwell} {tdw2} {vdd-vdwell}
+                        {tdw3} {vdd+vdwell} {tdw4} {vdd+vdwell}
+                        {tdw5} {vdd-vdwell} {tdw6} {vdd-vdwell}
+                        {tdown+tins} {vhigh} {tfast} {vlow}
+                        {tfast+20u} {vpeak})
CPZ    PN     PC     47n
RPZ    PC     P1     10
RPL    P1     P2     20meg

*------------------------------------------------------------------------------
* Selector and its loads
*------------------------------------------------------------------------------

* current sense at the selector's storage pin and at its VHI output
VSENS  VST    VSTS   0
VHO    VHIS   VHI    0
XBULK  VSTS   VR     LX1    VHIS   VWS    0      VBN    vibra_bulksel

XNVC   P1     P2     VR     VHI    VST    0      VBN    OV     POL    vibra_nvc
XPD    VR     VHI    VST    0      VBN    VBP    RESET  PEAK   vibra_peakdet
XSW    P1     P2     VR     LX1    LX2    VST    VHI    VWS    VDDL   0
+      READY  EN_S   EN_X1  EN_X2  EN_PA  EN_D1  EN_D2  vibra_switches

COV    OV     0      5f
CPOL   POL    0      5f
CPK    PEAK   0      10f
XLB    0      IBOOST VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
COK    BIAS_OK 0     5f

*------------------------------------------------------------------------------
* Coil
*------------------------------------------------------------------------------

LCOIL  LX1    LM     10m
RCOIL  LM     LX2    23
CCOIL  LX1    LX2    30p

*------------------------------------------------------------------------------
* Enables through the driver impedance
*------------------------------------------------------------------------------

* PARK, then one extraction: S for a quarter period, a short transfer into
* storage, and FREEWHEEL. The transfer stops early so that the coil current
* never reverses without the ZCS comparator.
VRDY   RSRC   0      pwl(0 0 0.2m 0 {0.2m+5n} {vdd})
RRDY   RSRC   READY  1k
VRS    RSSRC  0      0
RRS    RSSRC  RESET  1k
VS     SS     0      pwl(0 0 {text} 0 {text+5n} 1.6 {text+tquarter} 1.6
+                        {text+tquarter+5n} 0)
VX1    SX1    0      pwl(0 1.6 {text} 1.6 {text+5n} 0 {text+tquarter} 0
+                        {text+tquarter+5n} 1.6)
VX2    SX2    0      pwl(0 1.6 {text+tquarter} 1.6 {text+tquarter+5n} 0
+                        {text+tquarter+ttransfer} 0
+                        {text+tquarter+ttransfer+5n} 1.6)
VPA    SPA    0      pwl(0 0 {text+tquarter} 0 {text+tquarter+5n} 1.6
+                        {text+tquarter+ttransfer} 1.6
+                        {text+tquarter+ttransfer+5n} 0)
VD1    SD1    0      0
VD2    SD2    0      0
RS     SS     EN_S   1k
RX1    SX1    EN_X1  1k
RX2    SX2    EN_X2  1k
RPA    SPA    EN_PA  1k
RD1    SD1    EN_D1  1k
RD2    SD2    EN_D2  1k

*------------------------------------------------------------------------------
* Run and figures
*------------------------------------------------------------------------------

.options method=gear maxord=2
.tran 0.1u {tstop} 0 2u
.save v(VST) v(VR) v(VHI) i(VSENS) i(VHO)

.control
set num_threads=1
run

let above = v(VR) - v(VST)
let margin = v(VHI) - v(VST) - (above + abs(above)) / 2
let own = i(VSENS) - i(VHO)

* An untouched sentinel means that the measure failed.
let m_slow = 99
let m_rise = 99
let m_fall = 99
let m_dwell = 99
let i_own = 99
let i_act = 99
let i_dwell = 99
let t_rest = tup - 50u
meas tran m_slow min margin from=$&tup to=$&tfast
meas tran m_rise min margin from=$&tfast to=$&text
meas tran m_fall min margin from=$&text to=$&tstop
meas tran m_dwell min margin from=$&tdw1 to=$&tdw6
meas tran i_own avg own from=$&t_rest to=$&tup
meas tran i_act avg own from=$&tup to=$&tfast
meas tran i_dwell avg own from=$&tdw1 to=$&tdw6

* Time points in the dwell. A settled selector needs about one per largest
* step (some 500), one that chatters needs thousands.
let in_dwell = (time ge tdw1) * (time le tdw6)
let dwell_points = mean(in_dwell) * length(in_dwell)

if m_slow < 90 and m_rise < 90 and m_fall < 90
  let vhi_margin_slow_mv = 1000 * m_slow
  let vhi_margin_rise_mv = 1000 * m_rise
  let vhi_margin_fall_mv = 1000 * m_fall
  let vhi_margin_mv = vhi_margin_slow_mv
  if vhi_margin_rise_mv < vhi_margin_mv
    let vhi_margin_mv = vhi_margin_rise_mv
  end
  if vhi_margin_fall_mv < vhi_margin_mv
    let vhi_margin_mv = vhi_margin_fall_mv
  end
  echo "vhi_margin_slow_mv = $&vhi_margin_slow_mv"
  echo "vhi_margin_rise_mv = $&vhi_margin_rise_mv"
  echo "vhi_margin_fall_mv = $&vhi_margin_fall_mv"
  echo "vhi_margin_mv = $&vhi_margin_mv"
end
if m_dwell < 90 and i_dwell < 90
  let vhi_margin_dwell_mv = 1000 * m_dwell
  let i_sel_dwell_na = 1e9 * i_dwell
  echo "vhi_margin_dwell_mv = $&vhi_margin_dwell_mv"
  echo "i_sel_dwell_na = $&i_sel_dwell_na"
  echo "vhi_dwell_points = $&dwell_points"
end
if i_own < 90 and i_act < 90
  let i_sel_idle_na = 1e9 * i_own
  let i_sel_active_na = 1e9 * i_act
  echo "i_sel_idle_na = $&i_sel_idle_na"
  echo "i_sel_active_na = $&i_sel_active_na"
end
.endc
.end
