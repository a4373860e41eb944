*==============================================================================
* vibra_nvc.spice  negative-voltage converter with level and polarity sense
*==============================================================================

.subckt vibra_nvc P1 P2 VR VHI VST VSS VBN OV POL

*------------------------------------------------------------------------------
* Rectifier
*------------------------------------------------------------------------------

* 2000 um each, 1.0 ohm at VGS = 4 V and 1.6 ohm at 2 V for the 8.7 mA
* extraction peak. Fingers stay 20 um wide, and each instance is held to the
* 1000 um that one model bin takes.
XMN1_0 P1    P2    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=290 as=290 pd=2029 ps=2029
XMN1_1 P1    P2    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=290 as=290 pd=2029 ps=2029
XMN2_0 P2    P1    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=290 as=290 pd=2029 ps=2029
XMN2_1 P2    P1    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=290 as=290 pd=2029 ps=2029

* 4000 um each, 1.5 ohm at VSG = 4 V and 3 ohm at 2 V. The wells sit at
* VHI, not VR, so the source junctions stay reverse biased when the coil
* pulls VR below the piezo.
XMP1_0 VR    P2    P1    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=290 as=290 pd=2029 ps=2029
XMP1_1 VR    P2    P1    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=290 as=290 pd=2029 ps=2029
XMP1_2 VR    P2    P1    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=290 as=290 pd=2029 ps=2029
XMP1_3 VR    P2    P1    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=290 as=290 pd=2029 ps=2029
XMP2_0 VR    P1    P2    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=290 as=290 pd=2029 ps=2029
XMP2_1 VR    P1    P2    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=290 as=290 pd=2029 ps=2029
XMP2_2 VR    P1    P2    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=290 as=290 pd=2029 ps=2029
XMP2_3 VR    P1    P2    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=290 as=290 pd=2029 ps=2029

*------------------------------------------------------------------------------
* Pull-up bias
*------------------------------------------------------------------------------

* Eight units in series give about 2 nA, the only current drawn in idle.
* They are drawn as two devices of four units' length each, because the
* model bins end at L = 20 um.
XMBP   PB    PB    VST   VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN1  PB    VBN   NB1   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN2  NB1   VBN   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

*------------------------------------------------------------------------------
* Over-voltage sense
*------------------------------------------------------------------------------

* Three pMOS diodes, each in its own well, against twelve unit sinks drawn
* as one device (about 190 nA, taken from VR only above the knee), then the
* threshold of MOD. The knee is three pMOS and one nMOS gate voltage, about
* 4.5 V at tt. MOD is long and narrow to lift the knee. A resistor drop fed
* from the bias flattens the knee over temperature, but it was left out
* because it carries the bias current's mismatch into the knee.
XMOK1  OK1   OK1   VR    VR    sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOK2  OK2   OK2   OK1   OK1   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOK3  OKN   OKN   OK2   OK2   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOS   OKN   VBN   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4 nf=12 ad=6.96 as=6.96 pd=54.96 ps=54.96
XMOD   OVB   OKN   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP   OVB   PB    VST   VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* long channels limit the crowbar current while VR crosses the knee slowly
XMOIP  OV    OVB   VST   VST   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOIN  OV    OVB   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*------------------------------------------------------------------------------
* Polarity sense
*------------------------------------------------------------------------------

* XA is pulled to P2 once P1 is an nMOS threshold above it. POL is low in the
* dead zone below that threshold. A latch was avoided because its operating
* point can settle metastable in idle with a static crowbar current.
XMPA   XA    P1    P2    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUA   XA    PB    VST   VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPIP  POL   XA    VST   VST   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPIN  POL   XA    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load
CW1    P1    VSS   200f
CW2    P2    VSS   200f
CW3    VR    VSS   500f

.ends vibra_nvc
