*==============================================================================
* vibra_core.spice  top cell wiring the blocks and the sequencer
*==============================================================================

.subckt vibra_core P1 P2 LX1 LX2 VST VSS CLK CLKREQ BUSY RCI_EN
+ INV_LEN0 INV_LEN1 INV_LEN2 INV_LEN3 INV_LEN4 INV_LEN5 INV_LEN6

*------------------------------------------------------------------------------
* Bias, rails and well selection
*------------------------------------------------------------------------------

xbias    VST VSS VBN VBP BOOST IBOOST BIAS_OK vibra_bias
xvddl    VST VDDL VBN VBP VSS VDDL VOK vibra_vddl
xbulksel VST VR LX1 VHI VWS VSS VBN vibra_bulksel

*------------------------------------------------------------------------------
* Rectifier and detection
*------------------------------------------------------------------------------

xnvc     P1 P2 VR VHI VST VSS VBN OV POL vibra_nvc
xpeakdet VR VHI VST VSS VBN VBP PD_RESET PEAK vibra_peakdet
xzvs     LX1 VST VSS IBOOST ZVS vibra_zvs
xzcs     LX2 VST VSS IBOOST ZCS_ARM ZCS vibra_zcs

*------------------------------------------------------------------------------
* Power switches
*------------------------------------------------------------------------------

xswitches P1 P2 VR LX1 LX2 VST VHI VWS VDDL VSS READY
+ EN_S EN_X1 EN_X2 EN_PA EN_D1 EN_D2 vibra_switches

*------------------------------------------------------------------------------
* Interface and sequencer
*------------------------------------------------------------------------------

xiface VST VDDL VSS VBN BIAS_OK VOK READY RSTN_L PEAK OV POL ZVS ZCS CLK RCI_EN
+ INV_LEN0 INV_LEN1 INV_LEN2 INV_LEN3 INV_LEN4 INV_LEN5 INV_LEN6
+ PEAK_L OV_L POL_L ZVS_L ZCS_L CLK_L RCI_L
+ INV_L0 INV_L1 INV_L2 INV_L3 INV_L4 INV_L5 INV_L6
+ CLKREQ_L BUSY_L RESET_L BOOST_L ARM_L CLKREQ BUSY PD_RESET BOOST ZCS_ARM
+ vibra_iface

* The deck picks the sequencer view: RTL through d_cosim or kit cells.
xsequencer VDDL VSS CLK_L RSTN_L PEAK_L OV_L POL_L ZVS_L ZCS_L RCI_L
+ INV_L0 INV_L1 INV_L2 INV_L3 INV_L4 INV_L5 INV_L6
+ CLKREQ_L BUSY_L RESET_L BOOST_L ARM_L EN_S EN_X1 EN_X2 EN_PA EN_D1 EN_D2
+ vibra_logic

*------------------------------------------------------------------------------
* Wire loads
*------------------------------------------------------------------------------

cw_vr   VR   VSS 0.4p
cw_lx1  LX1  VSS 0.6p
cw_lx2  LX2  VSS 0.6p
cw_p1   P1   VSS 0.5p
cw_p2   P2   VSS 0.5p
cw_vhi  VHI  VSS 0.2p
cw_vddl VDDL VSS 0.3p
cw_vbn  VBN  VSS 50f
cw_vbp  VBP  VST 50f
cw_ib   IBOOST VST 50f
cw_zvs  ZVS  VSS 20f
cw_zcs  ZCS  VSS 20f
cw_pk   PEAK VSS 20f
cw_arm  ZCS_ARM VSS 20f
cw_rst  PD_RESET VSS 20f
cw_vok  VOK  VSS 20f

.ends vibra_core
