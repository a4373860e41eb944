*==============================================================================
* vibra_iface.spice  level shifters and power-on ready
*==============================================================================

*------------------------------------------------------------------------------
* Down shifter
*------------------------------------------------------------------------------

.subckt vibra_iface_down IN OUT VDDL VSS
* The input swings to VST, above VDDL, so the pMOS is fully off when it is
* high and neither stage draws static current.
XMP1 INB IN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1 INB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 OUT INB VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 OUT INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire load
CW OUT VSS 5f
.ends vibra_iface_down

*------------------------------------------------------------------------------
* Up shifter
*------------------------------------------------------------------------------

.subckt vibra_iface_up IN OUT OUTB VST VDDL VSS HOLD RUN
* Latch pMOS are weak and long so that the pull-downs win with 1.45 V of
* gate drive at ss and 0 C against 3.6 V of pMOS drive.
XMPI INB IN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI INB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA NA IN NAS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB NB INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPA NA NB VST VST sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB NB NA VST VST sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Reset
* Until READY the latch is held with OUT low. Without it the latch sits
* balanced while VDDL is still 0 V and both output inverters conduct
* about 40 uA each. The IN side stays open until RUN closes MNR, so the
* hold never fights MNA.
* hold only against the weak latch pMOS
XMNH NB HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice MNA, gate at VST, so MNA keeps most of its 1.45 V drive
XMNR NAS RUN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OUT follows IN, OUTB is its complement
XMPO OUT NA VST VST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNO OUT NA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPOB OUTB NB VST VST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNOB OUTB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vibra_iface_up

*------------------------------------------------------------------------------
* Gates at VST
*------------------------------------------------------------------------------

.subckt vibra_iface_nand A B Y VST VSS
XMPA Y A VST VST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB Y B VST VST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA Y A NM VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB NM B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vibra_iface_nand

.subckt vibra_iface_nand_long A B Y VST VSS
XMPA Y A VST VST sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB Y B VST VST sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA Y A NM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB NM B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vibra_iface_nand_long

.subckt vibra_iface_oai_long A B C Y VST VSS
XMPC Y C VST VST sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA NP A VST VST sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB Y B NP VST sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC Y C NM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA NM A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB NM B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vibra_iface_oai_long

.subckt vibra_iface_inv A Y VST VSS
XMP Y A VST VST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vibra_iface_inv

.subckt vibra_iface VST VDDL VSS VBN BIAS_OK VOK READY RSTN_L PEAK OV POL ZVS ZCS CLK RCI_EN
+ INV_LEN0 INV_LEN1 INV_LEN2 INV_LEN3 INV_LEN4 INV_LEN5 INV_LEN6
+ PEAK_L OV_L POL_L ZVS_L ZCS_L CLK_L RCI_L INV_L0 INV_L1 INV_L2 INV_L3 INV_L4 INV_L5 INV_L6
+ CLKREQ_L BUSY_L RESET_L BOOST_L ARM_L CLKREQ BUSY PD_RESET BOOST ZCS_ARM

*------------------------------------------------------------------------------
* Down shifters
*------------------------------------------------------------------------------

XDPEAK_L PEAK PEAK_L VDDL VSS vibra_iface_down
XDOV_L OV OV_L VDDL VSS vibra_iface_down
XDPOL_L POL POL_L VDDL VSS vibra_iface_down
XDZVS_L ZVS ZVS_L VDDL VSS vibra_iface_down
XDZCS_L ZCS ZCS_L VDDL VSS vibra_iface_down
XDCLK_L CLK CLK_L VDDL VSS vibra_iface_down
XDRCI_L RCI_EN RCI_L VDDL VSS vibra_iface_down
XDINV_L0 INV_LEN0 INV_L0 VDDL VSS vibra_iface_down
XDINV_L1 INV_LEN1 INV_L1 VDDL VSS vibra_iface_down
XDINV_L2 INV_LEN2 INV_L2 VDDL VSS vibra_iface_down
XDINV_L3 INV_LEN3 INV_L3 VDDL VSS vibra_iface_down
XDINV_L4 INV_LEN4 INV_L4 VDDL VSS vibra_iface_down
XDINV_L5 INV_LEN5 INV_L5 VDDL VSS vibra_iface_down
XDINV_L6 INV_LEN6 INV_L6 VDDL VSS vibra_iface_down
XDRSTN_L READY RSTN_L VDDL VSS vibra_iface_down

*------------------------------------------------------------------------------
* Up shifters
*------------------------------------------------------------------------------

* Every output is gated by READY, because the latches power up in any
* state before VDDL exists. PD_RESET is high and the others are low while
* READY is low.
XUCLKREQ CLKREQ_L UCLKREQ UBCLKREQ VST VDDL VSS NRB READY vibra_iface_up
XGCLKREQ UCLKREQ READY GCLKREQ VST VSS vibra_iface_nand
XICLKREQ GCLKREQ CLKREQ VST VSS vibra_iface_inv
XUBUSY BUSY_L UBUSY UBBUSY VST VDDL VSS NRB READY vibra_iface_up
XGBUSY UBUSY READY GBUSY VST VSS vibra_iface_nand
XIBUSY GBUSY BUSY VST VSS vibra_iface_inv
XUBOOST BOOST_L UBOOST UBBOOST VST VDDL VSS NRB READY vibra_iface_up
XGBOOST UBOOST READY GBOOST VST VSS vibra_iface_nand
XIBOOST GBOOST BOOST VST VSS vibra_iface_inv
XUZCS_ARM ARM_L UZCS_ARM UBZCS_ARM VST VDDL VSS NRB READY vibra_iface_up
XGZCS_ARM UZCS_ARM READY GZCS_ARM VST VSS vibra_iface_nand
XIZCS_ARM GZCS_ARM ZCS_ARM VST VSS vibra_iface_inv
XUPD_RESET RESET_L UPD_RESET UBPD_RESET VST VDDL VSS NRB READY vibra_iface_up
XGPD_RESET UBPD_RESET READY PD_RESET VST VSS vibra_iface_nand

*------------------------------------------------------------------------------
* Ready
*------------------------------------------------------------------------------

* 2 nA pMOS bias from eight stacked VBN units
XMNS0 NPB VBN NS1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNS1 NS1 VBN NS2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNS2 NS2 VBN NS3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNS3 NS3 VBN NS4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNS4 NS4 VBN NS5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNS5 NS5 VBN NS6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNS6 NS6 VBN NS7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNS7 NS7 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB NPB NPB VST VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Enable
* VOK from the regulator says that VDDL is regulated. It falls under the
* clocked load, so READY holds the enable once it has risen, and only
* BIAS_OK clears it.
XGEN VOK READY BIAS_OK ENB VST VSS vibra_iface_oai_long

* Delay
* A 2 nA copy charges the capacitor once ENB falls. The capacitor starts
* empty on every ramp, so READY is low from the start.
XMPC NC NPB VST VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC NC ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCD NC VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Schmitt trigger, so READY rises once on the slow ramp of NC
* Every device is four times the length of a plain trigger with the same
* ratios, so the thresholds hold and the current through both stacks
* while NC crosses them falls by about four (33 uA at tt and 3.6 V with
* l = 2).
XMPT1 NTP NC VST VST sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT2 NRB NC NTP VST sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNT2 NRB NC NTN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNT1 NTN NC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPTF NTP NRB VSS VST sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNTF NTN NRB VST VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIRDY NRB READY VST VSS vibra_iface_inv

* wire load
CW1 READY VSS 10f
CW2 NPB VSS 5f

.ends vibra_iface
