*==============================================================================
* vibra_bulksel.spice  highest-voltage selectors for VHI and VWS
*==============================================================================

.subckt vibra_bulksel VST VR LX1 VHI VWS VSS VBN

*------------------------------------------------------------------------------
* VHI comparator
*------------------------------------------------------------------------------

* Reference diode at VST, one bias unit (16 nA). MRE and the diode MRD open
* the branch only once VR is two nMOS thresholds above VSS, above its rest
* level of about one threshold, so the selector draws nothing with the
* piezo at rest. Both are long to keep their leakage at ff_hot below a nA.
XMRP   NG     NG     VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRE   NG     VR     NRD    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRD   NRD    NRD    NRE    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRS   NRE    VBN    VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NG is held to VST, so that the edges of VR do not couple through the sense
* gates into the high-impedance reference.
XCNG   NG     VST    sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* Common-gate sense at VR, four reference units against four sinks. X rises
* once VR is above VST, with no threshold between them.
XMCG1  X      NG     VR     VR    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCG2  X      NG     VR     VR    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCG3  X      NG     VR     VR    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCG4  X      NG     VR     VR    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSA   X      VBN    VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32

* Hysteresis
* Half a sink unit while VST is selected and half a sense unit while VR is
* selected put the static trips about 4 mV either side of VST. Both are
* switched by XN, the nMOS near the bottom of its swing and the pMOS near
* the top, so one of them closes a positive loop early on either edge.
XMSH   X      XN     NSH    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB   NSH    VBN    VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCH   X      XN     NCH    VR    sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCB   NCH    NG     VR     VR    sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

*------------------------------------------------------------------------------
* Decision and break-before-make, VHI level
*------------------------------------------------------------------------------

* The first inverter runs from VST, so its crowbar current while X crosses
* slowly is drawn from storage and not from VHI. XN is low only while VR is
* selected, and high at VST only while VST is selected and VHI sits at VST,
* so the stages after it can run from VHI. The weak nMOS puts its trip about
* one pMOS threshold below VST, so a falling X is seen early.
XMAP   XN     X      VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN   XN     X      VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Schmitt trigger on XN. XN crosses slowly on a slow VR, and the crowbar
* current of a plain inverter there flows through the selected switch and
* pulls VHI down. The long stacks keep it to a few uA, and XP still leaves
* with a sharp edge for the gates after it.
XMBP1  NBP    XN     VHI    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP2  XP     XN     NBP    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN2  XP     XN     NBN    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN1  NBN    XN     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP3  NBP    XP     VSS    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN3  NBN    XP     VHI    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMCP   XD     XP     VHI    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN   XD     XP     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* GS = NAND(XD, GRD) and GR = NAND(XP, GSD). Each switch closes only after
* the other gate has reached VHI through two inverters, so VR is never tied
* to VST. A tie would pin VR at VST and hold the comparator in its linear
* range while the piezo discharges into storage.
XMGSP1 GS     XD     VHI    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGSP2 GS     GRD    VHI    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGSN1 GS     XD     NGS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGSN2 NGS    GRD    VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGRP1 GR     XP     VHI    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGRP2 GR     GSD    VHI    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGRN1 GR     XP     NGR    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGRN2 NGR    GSD    VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate delays
XMD1P  GSB    GS     VHI    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1N  GSB    GS     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD2P  GSD    GSB    VHI    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2N  GSD    GSB    VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD3P  GRB    GR     VHI    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3N  GRB    GR     VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD4P  GRD    GRB    VHI    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4N  GRD    GRB    VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

*------------------------------------------------------------------------------
* VHI = max(VST, VR)
*------------------------------------------------------------------------------

* Selected switches, wide enough to refill the S driver charge (about 16 pC
* per turn-off) from VR or VST within a microsecond.
XMSR   VHI    GR     VR     VHI   sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMSS   VHI    GS     VST    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* The cross-coupled pair starts VHI before the bias is up and holds it
* during the break between the selected switches. LX1 is kept out of VHI
* because it spikes when the coil current is interrupted.
XMHS   VHI    VR     VST    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMHR   VHI    VST    VR     VHI   sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* reservoir for the S gate charge
XCHI   VHI    VSS    sky130_fd_pr__cap_mim_m3_1 w=160 l=160

*------------------------------------------------------------------------------
* VWS = max(VR, LX1)
*------------------------------------------------------------------------------

XMWR   VWS    LX1    VR     VWS   sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMWL   VWS    VR     LX1    VWS   sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* wire load
CW1    VHI    VSS    50f
CW2    VWS    VSS    50f
CW3    X      VSS    3f
CW4    GS     VSS    10f
CW5    GR     VSS    10f

.ends vibra_bulksel
