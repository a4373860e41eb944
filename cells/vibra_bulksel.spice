*==============================================================================
* vibra_bulksel.spice  highest-voltage selectors for VHI and VWS
*==============================================================================

.subckt vibra_bulksel VST VR LX1 VHI VWS VSS

*------------------------------------------------------------------------------
* VHI comparator
*------------------------------------------------------------------------------

* Reference diode at VST, enabled by VR itself. While VR sits near its rest
* level of one pMOS threshold (idle, piezo at rest) the branch draws no
* current and every node of the comparator rests at 0 V or VST, which
* selects VST. Six long nMOS in series hold the current from storage near
* 30 nA at tt. The pMOS are wide so that they stay near weak inversion and
* keep their gain at ff_hot.
XMRP   NG    NG    VST   VST   sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRE   NG    VR    NE    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN1  NE    NE    NE1   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRN2  NE1   NE    NE2   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRN3  NE2   NE    NE3   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRN4  NE3   NE    NE4   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRN5  NE4   NE    NE5   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRN6  NE5   NE    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Common-gate sense at VR, three reference units against a sink of one
* third of the reference length. The sink current is drawn from VR only
* while VR is above VST. X rises once VR passes VST, with no threshold
* between them.
XMCG1  X     NG    VR    VR    sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCG2  X     NG    VR    VR    sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCG3  X     NG    VR    VR    sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCS1  X     NE    NX1   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCS2  NX1   NE    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Gate drive. The first stage runs from VST, so its trip point stays put
* while VHI follows a falling VR. It pulls XB down through a copy of the
* sink that only conducts while X is high, so it draws nothing in either
* resting state. XB (0 to VST) is enough to hold MSR off below VST. MSS must
* be held off with VHI above VST, so its gate comes through a latch shifter
* to the VHI level.
XMI1P  XB    X     VST   VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI1E  XB    X     NI1   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N1 NI1   NE    NI2   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N2 NI2   NE    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P  XBN   XB    VST   VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2N  XBN   XB    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN1  XBB   XB    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLN2  XZ    XBN   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLP1  XBB   XZ    VHI   VHI   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP2  XZ    XBB   VHI   VHI   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

*------------------------------------------------------------------------------
* VHI = max(VST, VR)
*------------------------------------------------------------------------------

* Selected switches, wide enough to refill the S driver charge (about 16 pC
* per turn-off) from VR or VST within a microsecond.
XMSR   VHI   XB    VR    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMSS   VHI   XBB   VST   VHI   sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* The cross-coupled pair starts VHI before the shifter has a supply and
* takes over once VR is a threshold away from VST. LX1 is kept out of VHI
* because it spikes when the coil current is interrupted.
XMHS   VHI   VR    VST   VHI   sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMHR   VHI   VST   VR    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* reservoir for the S gate charge
XCHI   VHI   VSS   sky130_fd_pr__cap_mim_m3_1 w=160 l=160

*------------------------------------------------------------------------------
* VWS = max(VR, LX1)
*------------------------------------------------------------------------------

XMWR   VWS   LX1   VR    VWS   sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMWL   VWS   VR    LX1   VWS   sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* wire load
CW1    VHI   VSS   50f
CW2    VWS   VSS   50f
CW3    X     VSS   5f

.ends vibra_bulksel
