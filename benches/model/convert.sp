vibra-invert model bench, one conversion through the power path

*==============================================================================
* convert.sp  one conversion from a charged piezo, stand-in sequencer
*==============================================================================

.param vdd=2.7 vpk=3.7 rci=0 pol=1

* EXTRACT starts once the boost capacitor of S has refilled after the 10 us
* storage ramp. At 30 us the S drop and the control charge were still off by
* half or more.
.param text=60u

*------------------------------------------------------------------------------
* Storage, logic rail and bias
*------------------------------------------------------------------------------

* Every block but the switches draws from VSTC and the switches from VSTS,
* so that the control charge of a conversion can be told from the coil
* current that MPA returns into storage.
VSTORE VSRC   0      pwl(0 0 10u {vdd})
RSTORE VSRC   VST    0.5
CSTORE VST    0      22u
VAMC   VST    VSTC   0
VAMS   VST    VSTS   0

* The logic rail only references the enable shifters here, so a source
* through its regulator's output resistance stands in for it, as in the
* ZCS turn-off bench.
VLOG   LSRC   0      pwl(0 0 10u 1.6)
RLOG   LSRC   VDDL   1k
CLOG   VDDL   0      10p

XBIAS  VSTC   0      VBN    VBP    BOOST  IBOOST BIAS_OK vibra_bias
COK    BIAS_OK 0     5f

*------------------------------------------------------------------------------
* Piezo, held at vpk by its capacitor, P1 high with pol = 1 and P2 with 0
*------------------------------------------------------------------------------

VPZ    PZ     P2     0
CPZ    PZ     PC     47n
RPZ    PC     P1     10
RPL    P1     P2     20meg
.ic v(P1)={vpk * pol} v(PC)={vpk * pol} v(P2)={vpk * (1 - pol)} v(PZ)={vpk * (1 - pol)}

*------------------------------------------------------------------------------
* Rectifier, selectors, switches and comparators
*------------------------------------------------------------------------------

XNVC   P1     P2     VR     VHI    VSTC   0      VBN    OV     POL    vibra_nvc
XBULK  VSTC   VR     LX1    VHI    VWS    0      VBN    vibra_bulksel
XSW    P1     P2     VR     LX1    LX2    VSTS   VHI    VWS    VDDL   0
+      READY  EN_S   EN_X1  EN_X2  EN_PA  EN_D1  EN_D2  vibra_switches
XZVS   LX1    VSTC   0      IBOOST ZVS    vibra_zvs
XZCS   LX2    VSTC   0      IBOOST ARM    ZCS    vibra_zcs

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

* The states follow the sequencer: EXTRACT until ZVS, TAIL until the next
* ZVS with rci = 0, TRANSFER until ZCS, FREEWHEEL, and with rci = 1 INVERT
* for 68 us between two open microseconds. The comparators move the enables
* within 20 ns, as the sequencer's asynchronous flags do. ZVS is armed 2 us
* into EXTRACT and into TAIL, ZCS 1.5 us into TRANSFER, and MNX2 closes for
* FREEWHEEL 2 us after ZCS, where the sequencer takes two clock edges.
VRDY   RSRC   0      pwl(0 0 20u 0 {20u+5n} {vdd})
RRDY   RSRC   READY  1k

VEXT   EXT    0      pwl(0 0 {text} 0 {text+1n} 1)
VRCI   RCIV   0      {rci}
VPOL   POLV   0      {pol}
aext   [EXT RCIV POLV] [d_ext d_rci d_pol] stand_in_adc
azvs   [ZVS] [d_zvs] stand_in_cmp
azcs   [ZCS] [d_zcs] stand_in_cmp
VLOW   LOW    0      0
alow   [LOW] [d_low] stand_in_adc

* EXTRACT
aarm1  d_ext d_arm1 stand_in_arm_zvs
aset1  [d_zvs d_arm1] d_set1 stand_in_and
axend  d_low d_low d_set1 ~d_ext d_xend d_xendb stand_in_flag

* TAIL
atail  [d_xend ~d_rci ~d_tend] d_tail stand_in_and
aarm2  d_tail d_arm2 stand_in_arm_zvs
aset2  [d_zvs d_arm2] d_set2 stand_in_and
atend  d_low d_low d_set2 ~d_ext d_tend d_tendb stand_in_flag

* TRANSFER
agorci [d_xend d_rci] d_go_rci stand_in_and
ago    [d_go_rci d_tend] d_go stand_in_or
aarm3  d_go d_arm3 stand_in_arm_zcs
aset3  [d_zcs d_zarm] d_set3 stand_in_and
azend  d_low d_low d_set3 ~d_ext d_zend d_zendb stand_in_flag
axfer  [d_go ~d_zend] d_xfer stand_in_and
azarm  [d_arm3 ~d_zend] d_zarm stand_in_and

* FREEWHEEL and INVERT
afw    d_zend d_fw stand_in_fw
awop   d_zend d_wopen stand_in_open
adon   d_zend d_don stand_in_don
adoff  d_zend d_doff stand_in_doff
awcl   d_zend d_wclose stand_in_close
awin   [d_rci d_wopen ~d_wclose] d_win stand_in_and
ainv   [d_rci d_don ~d_doff] d_inv stand_in_and

* Enables
aens   [d_ext ~d_xend] d_s stand_in_and
adir   [d_tail d_inv] d_dir stand_in_or
aend1  [d_dir d_pol] d_d1 stand_in_and
aend2  [d_dir ~d_pol] d_d2 stand_in_and
ax1a   [~d_ext d_xfer d_zend] d_x1a stand_in_or
ax1    [d_x1a ~d_win] d_x1 stand_in_and
ax2a   [~d_ext d_s d_tail d_fw] d_x2a stand_in_or
ax2    [d_x2a ~d_win] d_x2 stand_in_and
aboost [d_ext ~d_zend] d_boost stand_in_and
alog   [d_s d_x1 d_x2 d_xfer d_d1 d_d2] [SS SX1 SX2 SPA SD1 SD2] stand_in_dac
ahigh  [d_zarm d_boost] [SARM SBST] stand_in_high
RS     SS     EN_S   1k
RX1    SX1    EN_X1  1k
RX2    SX2    EN_X2  1k
RPA    SPA    EN_PA  1k
RD1    SD1    EN_D1  1k
RD2    SD2    EN_D2  1k
RARM   SARM   ARM    1k
RBST   SBST   BOOST  1k

.model stand_in_adc  adc_bridge in_low=0.4 in_high=0.6
.model stand_in_cmp  adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1n fall_delay=1n
.model stand_in_flag d_dff set_delay=10n reset_delay=10n ic=0
.model stand_in_or   d_or  rise_delay=10n fall_delay=10n
.model stand_in_and  d_and rise_delay=10n fall_delay=10n
.model stand_in_arm_zvs d_buffer rise_delay=2u fall_delay=10n
.model stand_in_arm_zcs d_buffer rise_delay=1.5u fall_delay=10n
.model stand_in_fw    d_buffer rise_delay=2u fall_delay=10n
.model stand_in_open  d_buffer rise_delay=6.6u fall_delay=10n
.model stand_in_don   d_buffer rise_delay=7.6u fall_delay=10n
.model stand_in_doff  d_buffer rise_delay=75.6u fall_delay=10n
.model stand_in_close d_buffer rise_delay=76.6u fall_delay=10n
.model stand_in_dac  dac_bridge out_low=0 out_high=1.6 t_rise=5n t_fall=5n
.model stand_in_high dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n

*------------------------------------------------------------------------------
* Run
*------------------------------------------------------------------------------

* Against reltol 1e-4 and a 0.2 us step ceiling, every figure of the model
* moved by 0.3 % or less.
.options method=gear maxord=2
.tran 10n {text + 100u + 90u * rci} 0 2u
.save v(P1) v(P2) v(VR) v(LX1) v(LX2) v(VST) v(ZCS) v(xsw.GPA) i(LCOIL)
+ i(VAMC) i(VAMS) v(EN_S) v(EN_PA) v(EN_D1) v(EN_D2)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(P1) v(P2) v(VR) v(LX1) v(LX2) v(VST) v(ZCS) v(xsw.GPA) i(LCOIL) i(VAMC) i(VAMS) v(EN_S) v(EN_PA) v(EN_D1) v(EN_D2)
.endc
.end
