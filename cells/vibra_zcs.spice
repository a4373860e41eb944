*==============================================================================
* vibra_zcs.spice  common-gate zero-current comparator across MPA
*==============================================================================

.subckt vibra_zcs LX2 VST VSS IBOOST ARM ZCS

* Sink bias, four boost units
XM1A  N      IBOOST VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1B  N      IBOOST VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1C  N      IBOOST VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1D  N      IBOOST VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The sinks are long so that they run in strong inversion, where their
* mismatch adds little to that of the pMOS units.
XM3   N      N      VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Reference diode at VST, eight units
XM4A  A      A      VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4B  A      A      VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4C  A      A      VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4D  A      A      VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4E  A      A      VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4F  A      A      VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4G  A      A      VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4H  A      A      VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* The drop of about 0.5 V across XR1 biases the cascode XM10 and keeps the
* sense units saturated.
XR1   A      AC     VSS   sky130_fd_pr__res_high_po w=0.35 l=275
XM8   AC     N      VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Common-gate sense at LX2, seven units
* Seven units against eight set the early threshold. The units run near weak
* inversion, so the threshold barely follows the boost current, and the
* cascode keeps their drain load off B. ZCS rises at about 5.3 mV across
* MPA at tt, with 0.7 mV of offset sigma.
XM9A  S      A      LX2    VST   sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM9B  S      A      LX2    VST   sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM9C  S      A      LX2    VST   sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM9D  S      A      LX2    VST   sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM9E  S      A      LX2    VST   sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM9F  S      A      LX2    VST   sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM9G  S      A      LX2    VST   sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM10  B      AC     S      VST   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12  B      N      VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
CW2   S      VSS    10f  $ wire load
CW3   B      VSS    5f  $ wire load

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
