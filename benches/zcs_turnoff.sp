vibra-invert ZCS turn-off bench
*==============================================================================
* zcs_turnoff.sp  coil current at MPA turn-off and body-diode tail
*==============================================================================

.param vdd=2.7 vpk=4.0
.param text=300u tstop={text+100u}

*------------------------------------------------------------------------------
* Storage, logic rail and bias
*------------------------------------------------------------------------------

VSTORE VSRC   0      pwl(0 0 100u {vdd})
RSTORE VSRC   VST    0.5
CSTORE VST    0      22u

* The logic rail only references the enable shifters here, so a source
* through its regulator's output resistance stands in for it.
VLOG   LSRC   0      pwl(0 0 100u 1.6)
RLOG   LSRC   VDDL   1k
CLOG   VDDL   0      10p

XBIAS  VST    0      VBN    VBP    BOOST  IBOOST BIAS_OK vibra_bias
COK    BIAS_OK 0     5f

* BOOST rises with the extraction, as the sequencer raises it
VBST   BSRC   0      pwl(0 0 {text-5u} 0 {text-5u+5n} {vdd})
RBST   BSRC   BOOST  1k

*------------------------------------------------------------------------------
* Piezo, rectifier and switches
*------------------------------------------------------------------------------

* The source rises to vpk once the storage is up, with CP empty, so the
* piezo holds vpk when EXTRACT starts: 4.0 V for the 2.0 V amplitude
* (8.7 mA at ZVS) and 2.0 V for the 1.0 V amplitude with RCI off.
VPZ    PZ     P2     pwl(0 0 120u 0 250u {vpk})
CPZ    PZ     PC     47n
RPZ    PC     P1     10
RPL    P1     P2     20meg

XNVC   P1     P2     VR     VHI    VST    0      VBN    OV     POL    vibra_nvc
XBULK  VST    VR     LX1    VHI    VWS    0      VBN    vibra_bulksel
XSW    P1     P2     VR     LX1    LX2    VST    VHI    VWS    VDDL   0
+      READY  EN_S   EN_X1  EN_X2  EN_PA  EN_D1  EN_D2  vibra_switches
XZVS   LX1    VST    0      IBOOST ZVS    vibra_zvs
XZCS   LX2    VST    0      IBOOST ARM    ZCS    vibra_zcs

COV    OV     0      5f
CPOL   POL    0      5f

*------------------------------------------------------------------------------
* Coil
*------------------------------------------------------------------------------

LCOIL  LX1    LM     10m
RCOIL  LM     LX2    23
CCOIL  LX1    LX2    30p

*------------------------------------------------------------------------------
* Sequencer stand-in
*------------------------------------------------------------------------------

* EXTRACT until ZVS, then TRANSFER until ZCS. Each comparator moves the
* enables at once through a latched flag (20 ns through the down shifter and
* the logic), ZVS only once it is armed 2 us into EXTRACT. MNX2 closes for
* FREEWHEEL two clock edges after ZCS (2 us), and ZCS_ARM rises on the
* second edge after MPA closes (1.5 us).
VRDY   RSRC   0      pwl(0 0 200u 0 {200u+5n} {vdd})
RRDY   RSRC   READY  1k
VD1    SD1    0      0
VD2    SD2    0      0
RD1    SD1    EN_D1  1k
RD2    SD2    EN_D2  1k

VEXT   EXT    0      pwl(0 0 {text} 0 {text+1n} 1)
VZARM  ZARM   0      pwl(0 0 {text+2u} 0 {text+2u+1n} 1)
VLOW   LOW    0      0
aext   [EXT ZARM LOW] [d_ext d_zarm d_low] stand_in_adc
azvs   [ZVS] [d_zvs] stand_in_cmp
azcs   [ZCS] [d_zcs] stand_in_cmp
aextb  d_ext d_extb stand_in_inv
azset  [d_zvs d_zarm] d_zset stand_in_and
aturn  d_low d_low d_zset d_extb d_win d_winb stand_in_flag
aend   d_low d_low d_zcs d_winb d_zend d_zendb stand_in_flag
afw    d_zend d_fw stand_in_fw
awarm  d_win d_warm stand_in_arm_delay
as     [d_ext d_winb] d_s stand_in_and
ax1    d_s d_x1 stand_in_inv
apa    [d_win d_zendb] d_pa stand_in_and
ax2    [d_winb d_fw] d_x2 stand_in_or
aarm   [d_warm ~d_fw] d_arm stand_in_and
alog   [d_s d_x1 d_pa d_x2] [SS SX1 SPA SX2] stand_in_dac
aarmo  [d_arm] [SARM] stand_in_arm
RS     SS     EN_S   1k
RX1    SX1    EN_X1  1k
RPA    SPA    EN_PA  1k
RX2    SX2    EN_X2  1k
RARM   SARM   ARM    1k

.model stand_in_adc  adc_bridge in_low=0.4 in_high=0.6
.model stand_in_cmp  adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1n fall_delay=1n
.model stand_in_inv  d_inverter rise_delay=1n fall_delay=1n
.model stand_in_flag d_dff set_delay=10n reset_delay=10n ic=0
.model stand_in_or   d_or  rise_delay=10n fall_delay=10n
.model stand_in_and  d_and rise_delay=10n fall_delay=10n
.model stand_in_fw   d_buffer rise_delay=2u fall_delay=10n
.model stand_in_arm_delay d_buffer rise_delay=1.5u fall_delay=10n
.model stand_in_dac  dac_bridge out_low=0 out_high=1.6 t_rise=5n t_fall=5n
.model stand_in_arm  dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n

*------------------------------------------------------------------------------
* Run and figures
*------------------------------------------------------------------------------

.options method=gear maxord=2
.tran 10n {tstop} 0 20n
.save v(VST) v(LX2) v(xsw.GPA) i(LCOIL)

.control
set num_threads=1
run

* Positive current at turn-off is the designed early trip. The tail is the
* energy that leaves the coil through the body diode of MPA (LX2 above VST)
* until FREEWHEEL. MPA counts as open once its gate is within 1 V of VST.
* The stored share is the part of the tail that the body diode delivers into
* VST here; in silicon its vertical PNP sends much of it to the substrate.
let vs = v(VST)
let v_open = vs[length(vs) - 1] - 1.0
let t_off = -1
let i_off = 99
let e_tail = 99
let e_stored = -1
meas tran t_off when v(xsw.GPA)=$&v_open rise=1 td=303u
if t_off > 303e-6
  meas tran i_off find i(LCOIL) at=$&t_off
  let diode = v(LX2) gt v(VST)
  let p_tail = diode * i(LCOIL) * v(LX2)
  let t_end = t_off + 4e-6
  meas tran e_tail integ p_tail from=$&t_off to=$&t_end
  let p_stored = diode * i(LCOIL) * v(VST)
  meas tran e_stored integ p_stored from=$&t_off to=$&t_end
end
if t_off > 303e-6 and i_off < 90 and e_tail < 90
  let i_off_ma = 1000 * i_off
  let e_tail_nj = 1e9 * e_tail
  echo "i_off_ma = $&i_off_ma"
  echo "e_tail_nj = $&e_tail_nj"
  if e_tail > 0 and e_stored >= 0
    let tail_stored_pct = 100 * e_stored / e_tail
    echo "tail_stored_pct = $&tail_stored_pct"
  end
end
.endc
.end
