*==============================================================================
* vibra_bias.spice  nano-power bias reference
*==============================================================================

.subckt vibra_bias VST VSS VBN VBP BOOST IBOOST BIAS_OK

*------------------------------------------------------------------------------
* Core
*------------------------------------------------------------------------------

* unit nMOS diode, sets VBN
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* eight units, weak-inversion ratio K = 8 against MN1
XMN2_0 VBP VBN NS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2_1 VBP VBN NS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2_2 VBP VBN NS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2_3 VBP VBN NS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2_4 VBP VBN NS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2_5 VBP VBN NS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2_6 VBP VBN NS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2_7 VBP VBN NS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit pMOS diode, sets VBP
XMP2 VBP VBP VST VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 VBN VBP VST VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Degeneration resistor
* Sixteen equal high_po segments, 0.35 um wide. The comparator of BIAS_OK
* senses at the midpoint NT.
XR0 NS NR1 VSS sky130_fd_pr__res_high_po w=0.35 l=325
XR1 NR1 NR2 VSS sky130_fd_pr__res_high_po w=0.35 l=325
XR2 NR2 NR3 VSS sky130_fd_pr__res_high_po w=0.35 l=325
XR3 NR3 NR4 VSS sky130_fd_pr__res_high_po w=0.35 l=325
XR4 NR4 NR5 VSS sky130_fd_pr__res_high_po w=0.35 l=325
XR5 NR5 NR6 VSS sky130_fd_pr__res_high_po w=0.35 l=325
XR6 NR6 NR7 VSS sky130_fd_pr__res_high_po w=0.35 l=325
XR7 NR7 NT VSS sky130_fd_pr__res_high_po w=0.35 l=325
XR8 NT NR9 VSS sky130_fd_pr__res_high_po w=0.35 l=325
XR9 NR9 NR10 VSS sky130_fd_pr__res_high_po w=0.35 l=325
XR10 NR10 NR11 VSS sky130_fd_pr__res_high_po w=0.35 l=325
XR11 NR11 NR12 VSS sky130_fd_pr__res_high_po w=0.35 l=325
XR12 NR12 NR13 VSS sky130_fd_pr__res_high_po w=0.35 l=325
XR13 NR13 NR14 VSS sky130_fd_pr__res_high_po w=0.35 l=325
XR14 NR14 NR15 VSS sky130_fd_pr__res_high_po w=0.35 l=325
XR15 NR15 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=325

*------------------------------------------------------------------------------
* Start-up
*------------------------------------------------------------------------------

* X starts at VSS on the capacitor, so MS drives VBN until a copy of the
* reference has charged X to VST. No static current once started.
XCS X VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMPC X VBP VST VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long and narrow, about 1.5 uA of kick at 3.6 V
XMS VBN X VST VST sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPX XB X VST VST sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNX XB X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*------------------------------------------------------------------------------
* Bias good
*------------------------------------------------------------------------------

* A quarter of the reference from four stacked pMOS units against half a
* unit nMOS whose source sits on the resistor midpoint. The nMOS wins below
* about half the nominal current, where the midpoint voltage is too small.
XMPK1 NK1 VBP VST VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPK2 NK2 VBP NK1 VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPK3 NK3 VBP NK2 VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPK4 Y VBP NK3 VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNK1 Y VBN NK4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNK2 NK4 VBN NT VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* held low while the start-up is active
XMNR Y XB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Y moves on a few nA, so both inverters are long to bound the current
* through them while it crosses (46 uA at 3.6 V with l = 1 and 0.5).
XMPO1 YB Y VST VST sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNO1 YB Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPO2 BIAS_OK YB VST VST sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNO2 BIAS_OK YB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*------------------------------------------------------------------------------
* Boost branch
*------------------------------------------------------------------------------

* 32 units of VBN give 0.5 uA into the W=2 L=1 diode
XMNB_0 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_1 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_2 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_3 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_4 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_5 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_6 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_7 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_8 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_9 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_10 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_11 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_12 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_13 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_14 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_15 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_16 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_17 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_18 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_19 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_20 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_21 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_22 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_23 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_24 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_25 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_26 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_27 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_28 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_29 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_30 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB_31 NB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNBS IBOOST BOOST NB VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB IBOOST IBOOST VST VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* parks IBOOST at VST while BOOST is low
XMPBO IBOOST BOOST VST VST sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Drain switching lifts NB by about VST - 1.1 V through the Cgd of the 32
* sinks and kicks VBN up for several us. CC returns an opposite charge from
* the inverted BOOST, so IBOOST lands within the 2 us settling window.
XMPBI BOOSTB BOOST VST VST sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNBI BOOSTB BOOST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCC VBN BOOSTB sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* wire load
CW1 VBN VSS 20f
CW2 VBP VSS 20f
CW3 IBOOST VSS 20f

.ends vibra_bias
