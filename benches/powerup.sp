vibra-invert power-up bench

*==============================================================================
* powerup.sp  switch states while the storage node ramps up
*==============================================================================

* The sequencer is held as kit cells, because only they power up in an
* unknown state as silicon does.
.param vdd=2.2 tramp=1e-6
.include $ROOT/cells/vibra_core.spice
.include $ROOT/build/gl/vibra_logic.spice
.include $ROOT/benches/lib/board.spice

xdut p1 p2 lx1 lx2 vst 0 clk clkreq busy rci_en
+ inv0 inv1 inv2 inv3 inv4 inv5 inv6 vibra_core

xboard p1 p2 lx1 lx2 vst clk clkreq rci_en
+ inv0 inv1 inv2 inv3 inv4 inv5 inv6 vibra_board
+ vp0=0 vdd={vdd} rci=1

*------------------------------------------------------------------------------
* Storage ramp
*------------------------------------------------------------------------------

vstore vsrc 0 pwl(0 0 {tramp} {vdd})
rstore vsrc vst 0.5
cstore vst 0 1n

*------------------------------------------------------------------------------
* Run
*------------------------------------------------------------------------------

.options klu method=gear maxord=2
.tran 0.1u {tramp + 3m} 0 10u
.save v(vst) i(vstore) v(xdut.ready) v(lx2) v(xboard.lx_mid)

.control
set num_threads=1

* XSPICE devices cut trtol to 1 unless told otherwise. With trtol at 7 and
* gear integration the slow ramp takes a thirteenth of the time points.
set xtrtol=7

* The rows end at READY, so the run stops there.
stop when v(xdut.ready) gt 1.2
run
let i_coil = abs(v(xboard.lx_mid) - v(lx2)) / 23
let i_core = -i(vstore)
meas tran vst_top max v(vst)
let vst_level = 0.99 * vst_top
meas tran t_top when v(vst)=$&vst_level rise=1
let t_settled = t_top + 10e-6

* The run ends just past READY's edge, so its last rise is READY's. Any
* earlier pulse above 1.2 V would itself release the logic, so the run
* rightly ends there.
meas tran t_ready when v(xdut.ready)=1.0 rise=last
meas tran coil_max max i_coil from=0 to=$&t_ready
let i_coil_max_ma = coil_max * 1e3
print i_coil_max_ma

* The supply window closes as READY leaves 0.1 V. Its own edge switches
* every gate that READY drives, and their charging current is not a path
* that conducts before READY. On a slow ramp READY can rise before the ramp
* ends, which leaves no window.
meas tran t_release when v(xdut.ready)=0.1 rise=last
if t_settled < t_release
  meas tran core_max max i_core from=$&t_settled to=$&t_release
  let i_vst_max_ua = core_max * 1e6
  print i_vst_max_ua
end
.endc
.end
