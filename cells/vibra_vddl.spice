*==============================================================================
* vibra_vddl.spice  logic rail regulator
*==============================================================================

.subckt vibra_vddl VST VDDL VBN VBP VSS VFB VOK

*------------------------------------------------------------------------------
* Reference
*------------------------------------------------------------------------------

* VREF = VGS(dense nMOS) - VGS(sparse nMOS) + VSG(dense pMOS). The nMOS
* difference rises with temperature and offsets most of the fall of the
* pMOS term, and the process shifts of the two nMOS terms cancel.

* dense nMOS diode, eight 0.42/20 on 2 nA
XMPSA0 MPSA1 VBP VST VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSA1 MPSA2 VBP MPSA1 VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSA2 MPSA3 VBP MPSA2 VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSA3 MPSA4 VBP MPSA3 VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSA4 MPSA5 VBP MPSA4 VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSA5 MPSA6 VBP MPSA5 VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSA6 MPSA7 VBP MPSA6 VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSA7 NA VBP MPSA7 VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA0 NA NA NA1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA1 NA1 NA NA2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA2 NA2 NA NA3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA3 NA3 NA NA4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA4 NA4 NA NA5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA5 NA5 NA NA6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA6 NA6 NA NA7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA7 NA7 NA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sparse nMOS follower on 2 nA
XMNC VST NA NC VSS sky130_fd_pr__nfet_g5v0d10v5 w=130.0 l=4 ad=37.7 as=37.7 pd=260.58 ps=260.58
XMNSC0 NC VBN MNSC1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSC1 MNSC1 VBN MNSC2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSC2 MNSC2 VBN MNSC3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSC3 MNSC3 VBN MNSC4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSC4 MNSC4 VBN MNSC5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSC5 MNSC5 VBN MNSC6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSC6 MNSC6 VBN MNSC7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSC7 MNSC7 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dense pMOS follower on 2 nA, well at VREF
XMPR0 NR1 NC VREF VREF sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR1 NR2 NC NR1 VREF sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR2 NR3 NC NR2 VREF sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR3 NR4 NC NR3 VREF sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR4 NR5 NC NR4 VREF sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR5 NR6 NC NR5 VREF sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR6 NR7 NC NR6 VREF sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR7 VSS NC NR7 VREF sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSR0 MPSR1 VBP VST VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSR1 MPSR2 VBP MPSR1 VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSR2 MPSR3 VBP MPSR2 VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSR3 MPSR4 VBP MPSR3 VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSR4 MPSR5 VBP MPSR4 VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSR5 MPSR6 VBP MPSR5 VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSR6 MPSR7 VBP MPSR6 VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSR7 VREF VBP MPSR7 VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

*------------------------------------------------------------------------------
* Error amplifier and pass device
*------------------------------------------------------------------------------

* Differential pair on a 16 nA tail. Only one side is loaded, by the diode
* that the pass device mirrors, so the gate node stays at low impedance
* and the output capacitor sets the dominant pole at every load. The
* other side returns its share of the tail to VDDL, so the tail is also
* the minimum load that bounds the rise of VDDL when the hd cells leak
* least. VFB is the sense input of the pair, tied to VDDL at the pin.
XMNT NTAIL VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNIA NG VREF NTAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNIB VDDL VFB NTAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD NG NG VST VST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Adaptive tail
* A copy of one pass unit, mirrored four times, adds to the tail, so that
* the pair follows the clocked load. The loop through the boost has a gain
* of 4x/(I0 + 4x) < 1 (x the unit current, I0 the fixed tail), so it only
* raises the loop's DC gain and never latches. The boost is capped by
* twelve VBN units (about 100 nA at ss_cold, where MNSM leaves them a few
* tens of mV), which still carries 1 uA at 1.55 V there. The cap also
* bounds the inrush into the decoupling capacitor at power-up, which was
* 12.5 uA at tt and 3.6 V while the bias start-up still lifted VBN. Eight
* units and a 1:1 copy capped the tail near 50 nA at ss_cold and let VDDL
* sag to 1.43 V.
XMPSN NSN NG VST VST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSD0 NSN NSN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSM NTAIL NSN NLIM VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNL0 NLIM VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL1 NLIM VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL2 NLIM VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL3 NLIM VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL4 NLIM VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL5 NLIM VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL6 NLIM VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL7 NLIM VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL8 NLIM VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL9 NLIM VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL10 NLIM VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL11 NLIM VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pass device, 20 copies of the diode
XMPP_0 VDDL NG VST VST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP_1 VDDL NG VST VST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP_2 VDDL NG VST VST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP_3 VDDL NG VST VST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP_4 VDDL NG VST VST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP_5 VDDL NG VST VST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP_6 VDDL NG VST VST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP_7 VDDL NG VST VST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP_8 VDDL NG VST VST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP_9 VDDL NG VST VST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP_10 VDDL NG VST VST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP_11 VDDL NG VST VST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP_12 VDDL NG VST VST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP_13 VDDL NG VST VST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP_14 VDDL NG VST VST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP_15 VDDL NG VST VST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP_16 VDDL NG VST VST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP_17 VDDL NG VST VST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP_18 VDDL NG VST VST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP_19 VDDL NG VST VST sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

*------------------------------------------------------------------------------
* Regulation good
*------------------------------------------------------------------------------

* The pair above runs unbalanced, because MNIA carries a twentieth of the
* pass current and the boost adds four times that to the tail, so MNIB
* carries more than three times MNIA at any load below the boost cap. At
* light load VDDL sits 100 to 150 mV above VREF. A copy of the pair on
* 2 nA with a 1:3 mirror sets VOK while VDDL - VREF exceeds nVt ln(3),
* about 40 mV. VOK says that the loop regulates, not that VREF has
* settled: on a power-up to 3.6 V at tt it rose with VDDL at 1.36 V,
* while VREF still climbed on its 2 nA. The delay after it in the
* interface covers the rest of that climb. VOK may fall under the clocked
* load, so the interface latches it into READY.
XMNGT0 NGT VBN MNGT1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNGT1 MNGT1 VBN MNGT2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNGT2 MNGT2 VBN MNGT3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNGT3 MNGT3 VBN MNGT4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNGT4 MNGT4 VBN MNGT5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNGT5 MNGT5 VBN MNGT6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNGT6 MNGT6 VBN MNGT7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNGT7 MNGT7 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNGA NGD VDDL NGT VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNGB NGR VREF NGT VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPGR NGR NGR VST VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPGO0 NGD NGR VST VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPGO1 NGD NGR VST VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPGO2 NGD NGR VST VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NGD falls only to about VDDL - VGS, so a pMOS against a 2 nA sink
* brings it to full swing.
XMPGS NGS NGD VST VST sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNGS0 NGS VBN MNGS1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNGS1 MNGS1 VBN MNGS2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNGS2 MNGS2 VBN MNGS3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNGS3 MNGS3 VBN MNGS4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNGS4 MNGS4 VBN MNGS5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNGS5 MNGS5 VBN MNGS6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNGS6 MNGS6 VBN MNGS7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNGS7 MNGS7 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NGS moves on 2 nA, so both inverters are long to bound their crowbar
* current while it crosses.
XMPGI1 NGB NGS VST VST sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNGI1 NGB NGS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPGI2 VOK NGB VST VST sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNGI2 VOK NGB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Decoupling, 160 pF
* The clocked load comes in bursts of 3 to 7 uA for a few us, beyond the
* tail boost's cap, so the capacitor carries them. 80 pF let VDDL sag to
* 1.405 V at ff_hot and 2.2 V.
XCL1 VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=200 l=200
XCL2 VDDL VSS sky130_fd_pr__cap_mim_m3_1 w=200 l=200

* wire load
CW1 NG VSS 10f
CW2 VREF VSS 10f

.ends vibra_vddl
