*==============================================================================
* vibra_nvc.spice  negative-voltage converter with level and polarity sense
*==============================================================================

.subckt vibra_nvc P1 P2 VR VHI VST VSS VBN OV POL

*------------------------------------------------------------------------------
* Rectifier
*------------------------------------------------------------------------------

* 2000 um each, 1.0 ohm at VGS = 4 V and 1.6 ohm at 2 V for the 8.7 mA
* extraction peak
XMN1_0 P1    P2    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6
XMN1_1 P1    P2    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6
XMN1_2 P1    P2    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6
XMN1_3 P1    P2    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6
XMN1_4 P1    P2    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6
XMN2_0 P2    P1    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6
XMN2_1 P2    P1    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6
XMN2_2 P2    P1    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6
XMN2_3 P2    P1    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6
XMN2_4 P2    P1    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6

* 4000 um each, 1.5 ohm at VSG = 4 V and 3 ohm at 2 V. The wells sit at
* VHI, not VR, so the source junctions stay reverse biased when the coil
* pulls VR below the piezo.
XMP1_0 VR    P2    P1    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6
XMP1_1 VR    P2    P1    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6
XMP1_2 VR    P2    P1    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6
XMP1_3 VR    P2    P1    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6
XMP1_4 VR    P2    P1    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6
XMP1_5 VR    P2    P1    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6
XMP1_6 VR    P2    P1    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6
XMP1_7 VR    P2    P1    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6
XMP1_8 VR    P2    P1    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6
XMP1_9 VR    P2    P1    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6
XMP2_0 VR    P1    P2    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6
XMP2_1 VR    P1    P2    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6
XMP2_2 VR    P1    P2    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6
XMP2_3 VR    P1    P2    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6
XMP2_4 VR    P1    P2    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6
XMP2_5 VR    P1    P2    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6
XMP2_6 VR    P1    P2    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6
XMP2_7 VR    P1    P2    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6
XMP2_8 VR    P1    P2    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6
XMP2_9 VR    P1    P2    VHI   sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6

*------------------------------------------------------------------------------
* Pull-up bias
*------------------------------------------------------------------------------

* Eight stacked units give about 2 nA, the only current drawn in idle.
XMBP   PB    PB    VST   VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN1  PB    VBN   NB1   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN2  NB1   VBN   NB2   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN3  NB2   VBN   NB3   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN4  NB3   VBN   NB4   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN5  NB4   VBN   NB5   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN6  NB5   VBN   NB6   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN7  NB6   VBN   NB7   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN8  NB7   VBN   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

*------------------------------------------------------------------------------
* Over-voltage sense
*------------------------------------------------------------------------------

* Three pMOS diodes, each in its own well, against six unit sinks (about
* 100 nA), then the threshold of MOD. The knee is three pMOS and one nMOS
* gate voltage, near 4.1 V at tt. Nothing conducts while VR is below it.
XMOK1  OK1   OK1   VR    VR    sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOK2  OK2   OK2   OK1   OK1   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOK3  OKN   OKN   OK2   OK2   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOS1  OKN   VBN   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOS2  OKN   VBN   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOS3  OKN   VBN   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOS4  OKN   VBN   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOS5  OKN   VBN   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOS6  OKN   VBN   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOD   OVB   OKN   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
