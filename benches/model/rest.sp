vibra-invert model bench, storage current at rest

*==============================================================================
* rest.sp  storage current of the core with the piezo at rest
*==============================================================================

* The sequencer runs as RTL behind its kit-cell buffers, not as kit cells,
* at a seventh of the idle bench's cost. At tt and 2.7 V the two gave 101.9
* and 102.2 nA.
.param vdd=2.7
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/vibra_core.spice
.include $ROOT/benches/lib/sequencer_rtl.spice
.include $ROOT/benches/lib/board.spice

xdut p1 p2 lx1 lx2 vst 0 clk clkreq busy rci_en
+ inv0 inv1 inv2 inv3 inv4 inv5 inv6 vibra_core

xboard p1 p2 lx1 lx2 vst clk clkreq rci_en
+ inv0 inv1 inv2 inv3 inv4 inv5 inv6 vibra_board
+ vp0=0 vdd={vdd} rci=1

*------------------------------------------------------------------------------
* Storage, ramped up once
*------------------------------------------------------------------------------

vstore vsrc 0 pwl(0 0 100u {vdd})
rstore vsrc vst 0.5
cstore vst 0 22u

*------------------------------------------------------------------------------
* Run
*------------------------------------------------------------------------------

.options klu method=gear maxord=2
.tran 1u 1.5m 0 20u

.control
set num_threads=1
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata rest.dat i(vstore) v(vst) v(busy)
.endc
.end
