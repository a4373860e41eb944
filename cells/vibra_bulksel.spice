*==============================================================================
* vibra_bulksel.spice  highest-voltage selectors for VHI and VWS
*==============================================================================

.subckt vibra_bulksel VST VR LX1 VHI VWS VSS

*------------------------------------------------------------------------------
* VHI = max(VST, VR)
*------------------------------------------------------------------------------

* Wide enough to refill the S driver charge from VR or VST within a
* microsecond. LX1 is kept out of VHI because it spikes when the coil
* current is interrupted.
XMHS   VHI   VR    VST   VHI   sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMHR   VHI   VST   VR    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* Reservoir for the S gate charge (about 16 pC per turn-off) while VR sits
* within a threshold of VST and neither selector conducts.
XCHI   VHI   VSS   sky130_fd_pr__cap_mim_m3_1 w=160 l=160

*------------------------------------------------------------------------------
* VWS = max(VR, LX1)
*------------------------------------------------------------------------------

XMWR   VWS   LX1   VR    VWS   sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMWL   VWS   VR    LX1   VWS   sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* wire load
CW1    VHI   VSS   50f
CW2    VWS   VSS   50f

.ends vibra_bulksel
