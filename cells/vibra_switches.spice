*==============================================================================
* vibra_switches.spice  power and direct switches with drivers
*==============================================================================

.subckt vibra_switches P1 P2 VR LX1 LX2 VST VHI VWS VDDL VSS READY
+ EN_S EN_X1 EN_X2 EN_PA EN_D1 EN_D2

* -----------------------------------------------------------------------------
* Up shifters
* -----------------------------------------------------------------------------
XMN1    HBS      EN_S     NRS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ latch pMOS weak against a 1.45 V input
XMN2    HS       VDDL     NES      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1    HBS      HS       VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2    HS       HBS      VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3    HBX1     EN_X1    NRX1     VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4    HX1      VDDL     NEX1     VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3    HBX1     HX1      VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4    HX1      HBX1     VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN5    HBX2     EN_X2    NRX2     VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN6    HX2      VDDL     NEX2     VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP5    HBX2     HX2      VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP6    HX2      HBX2     VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN7    HBPA     EN_PA    NRPA     VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN8    HPA      VDDL     NEPA     VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP7    HBPA     HPA      VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP8    HPA      HBPA     VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN9    HBD1     EN_D1    NRD1     VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN10   HD1      VDDL     NED1     VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP9    HBD1     HD1      VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP10   HD1      HBD1     VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN11   HBD2     EN_D2    NRD2     VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN12   HD2      VDDL     NED2     VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP11   HBD2     HD2      VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP12   HD2      HBD2     VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reset
* Until READY each latch is held in the state that the sequencer's reset
* gives its enable (EN_X1 and EN_X2 high, the others low) and both of its
* input paths are open, so a latch never fights an input while VDDL is
* still rising (two latches drew 13 uA at VDDL = 0.8 V without it), and
* none flips as READY rises. Held in their low state, the MNX1 and MNX2
* latches flipped on READY's edge while their drivers already took the
* latch path, a race that could drop both gates. The series nMOS are
* twice the input nMOS with their gates at VST, so the inputs keep most of
* their 1.45 V drive. The holds only work against the latch pMOS.
XMNRS   NRS      READY    VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNHS   HS       RB       VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNES   NES      READY    EN_S     VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNRX1  NRX1     READY    VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNHX1  HBX1     RB       VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNEX1  NEX1     READY    EN_X1    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNRX2  NRX2     READY    VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNHX2  HBX2     RB       VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNEX2  NEX2     READY    EN_X2    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNRPA  NRPA     READY    VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNHPA  HPA      RB       VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNEPA  NEPA     READY    EN_PA    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNRD1  NRD1     READY    VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNHD1  HD1      RB       VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNED1  NED1     READY    EN_D1    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNRD2  NRD2     READY    VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNHD2  HD2      RB       VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNED2  NED2     READY    EN_D2    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* READY inverted
XMP13   RB       READY    VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN13   RB       READY    VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Interlock sensing
* -----------------------------------------------------------------------------
* direct gates, DON high while any of the four is above a threshold
XMP14   DOFF_p0  GA1      VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP15   DOFF_p1  GB2      DOFF_p0  VST   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP16   DOFF_p2  GA2      DOFF_p1  VST   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP17   DOFF     GB1      DOFF_p2  VST   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN14   DOFF     GA1      VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ strong, so DOFF rises only once every gate is low
XMN15   DOFF     GB2      VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN16   DOFF     GA2      VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN17   DOFF     GB1      VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP18   DON      DOFF     VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN18   DON      DOFF     VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The S nMOS gate rises above VST, so it is read through a common-gate nMOS.
* SNS is precharged only while S is requested, to avoid a static path when
* the gate is low.
XMN19   GSN      VST      SNS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP19   SNS      SREQB    VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* S pMOS gate low
XMP20   SPON     GSP      VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN20   SPON     GSP      VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MPA gate low
XMP21   PAON     GPA      VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN21   PAON     GPA      VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* MNX1, after S and both direct pairs are off
* -----------------------------------------------------------------------------
* READY low forces MNX1 on
XMP22   X1D_p0   SNS      VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP23   X1D_p1   SPON     X1D_p0   VST   sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP24   X1D_p2   DON      X1D_p1   VST   sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP25   X1D      HBX1     X1D_p2   VST   sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP26   X1D      READY    X1D_p2   VST   sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN22   X1D      SNS      VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN23   X1D      SPON     VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN24   X1D      DON      VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN25   X1D      HBX1     X1D_s    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN26   X1D_s    READY    VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP27   X1DB     X1D      VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XMN27   X1DB     X1D      VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP28   GX1      X1DB     VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64  $ 3 pF of gate in about 5 ns
XMN28   GX1      X1DB     VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32

XMN29   LX1      GX1      VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=700 l=0.5 nf=140 ad=203 as=203 pd=1481.2 ps=1481.2  $ 2 ohm at VST 2.2 V
XMN30   LX1      GX1      VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=700 l=0.5 nf=140 ad=203 as=203 pd=1481.2 ps=1481.2
CX1W    GX1      VSS      0.2p  $ wire load

* -----------------------------------------------------------------------------
* S, after MNX1 is off
* -----------------------------------------------------------------------------
XMP29   SREQ_p0  HBS      VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP30   SREQ_p1  RB       SREQ_p0  VST   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP31   SREQ     GX1      SREQ_p1  VST   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN31   SREQ     HBS      VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN32   SREQ     RB       VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN33   SREQ     GX1      VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP32   SREQB    SREQ     VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XMN34   SREQB    SREQ     VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* VHI shifter and driver of the S pMOS gate
XMN35   SHB      SREQ     VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN36   SH       SREQB    VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP33   SHB      SH       VHI      VHI   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP34   SH       SHB      VHI      VHI   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP35   SP1      SHB      VHI      VHI   sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN37   SP1      SHB      VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP36   GSP      SP1      VHI      VHI   sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64  $ 5 pF of gate in about 10 ns
XMN38   GSP      SP1      VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32

* bootstrapped gate of the S nMOS, referred to VR
* The boost capacitor's top plate TS is refilled from VST through MP37
* alone, which is long so that the refill draws about 5 uA at most.
* A fast ramp leaves TS below VST, because BS is pulled to VSS only once
* SREQB exists and TS falls with it, and a wide MP37 refilled those 18 pF
* after the ramp at 1.4 mA. The refill now takes about 10 us after a 1 us
* ramp to 3.6 V, and S closes once per conversion, milliseconds apart.
* The 6 pF boosts of the direct switches are refilled the same way.
XMN39   BS       SREQB    VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP37   TS       GSN      VST      TS    sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ refill of about 5 uA at most
XMN40   GSN      SREQB    VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 2.5 pF of gate off in a few ns
XMP38   GSN      XS       TS       TS    sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMN41   VR       GSN      BS       VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ carries the boost capacitor charge
XMN42   XS       GSN      BS       VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN43   XS       SREQ     BS       VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP39   XS       GSN      TS       TS    sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak, overridden while the gate starts to rise
XC1     TS       BS       sky130_fd_pr__cap_mim_m3_1 w=96 l=96  $ boost capacitor, 18 pF against 3 pF of gate

* S switch
XMP40   LX1      GSP      VR       VWS   sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=200 ad=290 as=290 pd=2116 ps=2116  $ 2 ohm from VR 4 V
XMP41   LX1      GSP      VR       VWS   sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=200 ad=290 as=290 pd=2116 ps=2116
XMN44   LX1      GSN      VR       VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=100 ad=290 as=290 pd=2058 ps=2058  $ VGS near VST, under 5 ohm from VR 1.0 V
CSW     GSP      VSS      0.2p  $ wire load
CSNW    GSN      VSS      0.2p  $ wire load

* -----------------------------------------------------------------------------
* MNX2, and MPA after MNX2 and both direct pairs are off
* -----------------------------------------------------------------------------
* READY low forces MNX2 on
XMP42   X2D_p0   PAON     VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP43   X2D      HBX2     X2D_p0   VST   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP44   X2D      READY    X2D_p0   VST   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN45   X2D      PAON     VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN46   X2D      HBX2     X2D_s    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN47   X2D_s    READY    VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP45   X2DB     X2D      VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN48   X2DB     X2D      VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP46   GX2      X2DB     VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMN49   GX2      X2DB     VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

XMP47   PAREQ_p0 HBPA     VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP48   PAREQ_p1 RB       PAREQ_p0 VST   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP49   PAREQ_p2 GX2      PAREQ_p1 VST   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP50   PAREQ    DON      PAREQ_p2 VST   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN50   PAREQ    HBPA     VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN51   PAREQ    RB       VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN52   PAREQ    GX2      VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN53   PAREQ    DON      VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP51   PA1      PAREQ    VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN54   PA1      PAREQ    VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP52   PA2      PA1      VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMN55   PA2      PA1      VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP53   GPA      PA2      VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMN56   GPA      PA2      VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

XMN57   LX2      GX2      VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=700 l=0.5 nf=140 ad=203 as=203 pd=1481.2 ps=1481.2  $ 4 ohm at VST 2.2 V
XMP54   LX2      GPA      VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=900 l=0.5 nf=180 ad=261 as=261 pd=1904.4 ps=1904.4  $ 10 ohm, 1 mV per 0.1 mA for ZCS
CX2W    GX2      VSS      0.2p  $ wire load
CPAW    GPA      VSS      0.2p  $ wire load

* -----------------------------------------------------------------------------
* Direct switches, after MNX1 and MPA are off
* -----------------------------------------------------------------------------
XMP55   OND1_p0  HBD1     VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP56   OND1_p1  RB       OND1_p0  VST   sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP57   OND1_p2  GX1      OND1_p1  VST   sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP58   OND1     PAON     OND1_p2  VST   sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN58   OND1     HBD1     VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN59   OND1     RB       VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN60   OND1     GX1      VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN61   OND1     PAON     VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP59   OFFD1    OND1     VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN62   OFFD1    OND1     VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

XMP60   OND2_p0  HBD2     VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP61   OND2_p1  RB       OND2_p0  VST   sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP62   OND2_p2  GX1      OND2_p1  VST   sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP63   OND2     PAON     OND2_p2  VST   sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN63   OND2     HBD2     VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN64   OND2     RB       VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN65   OND2     GX1      VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN66   OND2     PAON     VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP64   OFFD2    OND2     VST      VST   sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN67   OFFD2    OND2     VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MA1, P1 to LX1
XMN68   LX1      GA1      P1       VSS   sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2  $ 10 ohm at VGS 2 V with body effect
XMN69   BA1      OFFD1    VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP65   TA1      GA1      VST      TA1   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ refill limited to a few uA
XMN70   GA1      OFFD1    VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1 pF of gate off in about 2 ns
XMP66   GA1      XA1      TA1      TA1   sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN71   BA1      GA1      P1       VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN72   XA1      GA1      BA1      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN73   XA1      OND1     BA1      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP67   XA1      GA1      TA1      TA1   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak, overridden while the gate starts to rise
XC2     TA1      BA1      sky130_fd_pr__cap_mim_m3_1 w=56 l=56  $ boost capacitor, 6 pF against 1 pF of gate
CGA1W  GA1      VSS      0.1p  $ wire load

* MB2, P2 to LX2
XMN74   LX2      GB2      P2       VSS   sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2  $ 10 ohm at VGS 2 V with body effect
XMN75   BB2      OFFD1    VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP68   TB2      GB2      VST      TB2   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ refill limited to a few uA
XMN76   GB2      OFFD1    VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1 pF of gate off in about 2 ns
XMP69   GB2      XB2      TB2      TB2   sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN77   BB2      GB2      P2       VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN78   XB2      GB2      BB2      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN79   XB2      OND1     BB2      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP70   XB2      GB2      TB2      TB2   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak, overridden while the gate starts to rise
XC3     TB2      BB2      sky130_fd_pr__cap_mim_m3_1 w=56 l=56  $ boost capacitor, 6 pF against 1 pF of gate
CGB2W  GB2      VSS      0.1p  $ wire load

* MA2, P2 to LX1
XMN80   LX1      GA2      P2       VSS   sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2  $ 10 ohm at VGS 2 V with body effect
XMN81   BA2      OFFD2    VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP71   TA2      GA2      VST      TA2   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ refill limited to a few uA
XMN82   GA2      OFFD2    VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1 pF of gate off in about 2 ns
XMP72   GA2      XA2      TA2      TA2   sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN83   BA2      GA2      P2       VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN84   XA2      GA2      BA2      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN85   XA2      OND2     BA2      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP73   XA2      GA2      TA2      TA2   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak, overridden while the gate starts to rise
XC4     TA2      BA2      sky130_fd_pr__cap_mim_m3_1 w=56 l=56  $ boost capacitor, 6 pF against 1 pF of gate
CGA2W  GA2      VSS      0.1p  $ wire load

* MB1, P1 to LX2
XMN86   LX2      GB1      P1       VSS   sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2  $ 10 ohm at VGS 2 V with body effect
XMN87   BB1      OFFD2    VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP74   TB1      GB1      VST      TB1   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ refill limited to a few uA
XMN88   GB1      OFFD2    VSS      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1 pF of gate off in about 2 ns
XMP75   GB1      XB1      TB1      TB1   sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN89   BB1      GB1      P1       VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN90   XB1      GB1      BB1      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN91   XB1      OND2     BB1      VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP76   XB1      GB1      TB1      TB1   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak, overridden while the gate starts to rise
XC5     TB1      BB1      sky130_fd_pr__cap_mim_m3_1 w=56 l=56  $ boost capacitor, 6 pF against 1 pF of gate
CGB1W  GB1      VSS      0.1p  $ wire load

.ends vibra_switches
