vibra-invert idle bench

*==============================================================================
* idle.sp  storage current of the whole core at rest
*==============================================================================

* The sequencer is held as kit cells so that its leakage counts.
.param vdd=2.7
.include $ROOT/cells/vibra_core.spice
.include $ROOT/build/gl/vibra_logic.spice
.include $ROOT/benches/lib/board.spice

xdut p1 p2 lx1 lx2 vst 0 clk clkreq busy rci_en
+ inv0 inv1 inv2 inv3 inv4 inv5 inv6 vibra_core

xboard p1 p2 lx1 lx2 vst clk clkreq rci_en
+ inv0 inv1 inv2 inv3 inv4 inv5 inv6 vibra_board
+ vp0=0 vdd={vdd} rci=1

*------------------------------------------------------------------------------
* Storage, ramped up once
*------------------------------------------------------------------------------

vstore vsrc 0 pwl(0 0 1m {vdd})
rstore vsrc vst 0.5
cstore vst 0 22u

*------------------------------------------------------------------------------
* Run
*------------------------------------------------------------------------------

* A kit-cell node holds about 3 fC, under the default charge floor of the
* truncation check (10 fC), so no flop of the sequencer limits the step.
* The floor is cut to 0.01 fC, because at the default one the flops left
* their states within one step, with the clock parked, and drew uA.
.options klu method=gear maxord=2 chgtol=1e-17
.tran 1u 20m 0 20u
.save v(vst) i(vstore) v(busy) v(clkreq)

.control
set num_threads=1

* XSPICE devices cut trtol to 1 unless told otherwise.
set xtrtol=7
run
meas tran i_store avg i(vstore) from=15m to=20m
meas tran busy_max max v(busy) from=15m to=20m
let i_idle_na = -i_store * 1e9
if busy_max < 0.5
  print i_idle_na
end
.endc
.end
