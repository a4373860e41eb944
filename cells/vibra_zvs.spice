*==============================================================================
* vibra_zvs.spice  common-gate detector of LX1 below VSS
*==============================================================================

.subckt vibra_zvs LX1 VST VSS IBOOST ZVS

* Reference diode, one boost unit
XM1   A      IBOOST VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2   A      A      VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Common-gate sense against two units of load
* Twice the reference current puts the trip point about 30 mV below VSS.
XM3   B      A      LX1    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4   B      IBOOST VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5   B      IBOOST VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Keeper
* Holds B at VST while IBOOST is off, so ZVS stays low with no current.
XM6   B      VSS    K1     VST   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM7   K1     VSS    K2     VST   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM8   K2     VSS    K3     VST   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM9   K3     VSS    VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Output
XM10  ZVS    B      VST    VST   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM11  ZVS    B      VSS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
CW1   ZVS    VSS    20f  $ wire load

.ends vibra_zvs
