vibra-invert harvest bench

*==============================================================================
* harvest.sp  whole core over six half-waves
*==============================================================================

.param vdd=2.7 vp0=2.0 rci=0 invlen=68
.include $ROOT/cells/vibra_core.spice
.include $ROOT/benches/lib/sequencer_rtl.spice
.include $ROOT/benches/lib/board.spice

xdut p1 p2 lx1 lx2 vst 0 clk clkreq busy rci_en
+ inv0 inv1 inv2 inv3 inv4 inv5 inv6 vibra_core

xboard p1 p2 lx1 lx2 vst clk clkreq rci_en
+ inv0 inv1 inv2 inv3 inv4 inv5 inv6 vibra_board
+ vp0={vp0} vdd={vdd} rci={rci} invlen={invlen}

*------------------------------------------------------------------------------
* Storage
*------------------------------------------------------------------------------

* The storage ramps up once, so that the bias starts as it does in silicon
* and not from whatever state an operating point finds.
vstore vsrc 0 pwl(0 0 100u {vdd})
rstore vsrc vst 0.5
cstore vst 0 22u

*------------------------------------------------------------------------------
* Run
*------------------------------------------------------------------------------

* Bypass halves the cost of a time point. With it, reltol 5e-4 keeps every
* locked point at tt within 0.13 points of efficiency and 0.27 % of power
* of a reltol 1e-4 reference, with equal counts; bypass at the default
* reltol missed power by 0.47 % at 1.0 V with RCI on.
.options method=gear maxord=2 klu bypass=1 reltol=5e-4
.tran 0.1u 54.17m 0 50u
.save v(p1) v(p2) v(lx1) v(lx2) v(busy) v(vsrc) i(vstore)

.control
set num_threads=1

* XSPICE devices cut trtol to 1 unless told otherwise, which triples the time
* points of a conversion. At 7 the energy of one conversion moved by 0.5 %.
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata harvest.dat v(p1) v(p2) v(lx1) v(lx2) v(busy) v(vsrc) i(vstore)
.endc
.end
