*==============================================================================
* vibra_zcs.spice  common-gate zero-current comparator across MPA
*==============================================================================

.subckt vibra_zcs LX2 VST VSS IBOOST ARM ZCS

* Sink bias, three boost units
XM1   N      IBOOST VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1B  N      IBOOST VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2   N      IBOOST VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3   N      N      VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Reference diode at VST, four units
XM4   A      A      VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM5   A      A      VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM6   A      A      VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7   A      A      VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM8   A      N      VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Common-gate sense at LX2, three units
* Three units against four set the early threshold, so B falls while
* V(LX2) - V(VST) is still about 10 mV positive.
XM9   B      A      LX2    VST   sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM10  B      A      LX2    VST   sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM11  B      A      LX2    VST   sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM12  B      N      VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=6 l=3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Hold B high while disarmed
XM13  B      ARM    VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gain and arming
XM14  C      B      VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM15  C      B      VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM16  D      C      VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM17  D      C      VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM18  ARMB   ARM    VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM19  ARMB   ARM    VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM20  E      D      VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM21  ZCS    ARMB   E      VST   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM22  ZCS    D      VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM23  ZCS    ARMB   VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
CW1   ZCS    VSS    20f  $ wire load

.ends vibra_zcs
