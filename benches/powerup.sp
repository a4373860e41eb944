vibra-invert power-up bench

*==============================================================================
* powerup.sp  switch states while the storage node ramps up
*==============================================================================

* The sequencer is held as kit cells, because only they power up in an
* unknown state as silicon does.
.param vdd=2.2 tramp=1e-6
.param tau_store=11u
.csparam t_ramp={tramp}
.csparam t_source={tau_store}
.include $ROOT/cells/vibra_core.spice
.include $ROOT/build/gl/vibra_logic.spice
.include $ROOT/benches/lib/board.spice

xdut p1 p2 lx1 lx2 vst 0 clk clkreq busy rci_en
+ inv0 inv1 inv2 inv3 inv4 inv5 inv6 vibra_core

xboard p1 p2 lx1 lx2 vpin clk clkreq rci_en
+ inv0 inv1 inv2 inv3 inv4 inv5 inv6 vibra_board
+ vp0=0 vdd={vdd} rci=1

*------------------------------------------------------------------------------
* Storage ramp
*------------------------------------------------------------------------------

* The storage capacitor sits at the pin, so the core's own current is read
* on a 0 V meter between the pin and the core.
vstore vsrc 0 pwl(0 0 {tramp} {vdd})
rstore vsrc vpin 0.5
cstore vpin 0 22u
vmeter vpin vst 0

*------------------------------------------------------------------------------
* Run
*------------------------------------------------------------------------------

* A kit-cell node holds about 3 fC, under the default charge floor of the
* truncation check (10 fC), so no flop ever limited the step. The floor is
* cut to 0.01 fC, because at the default one a 13 ns step across READY's
* edge let every flop of the sequencer settle in its set state with the
* clock parked, and the empty conversion that followed drew mA.
.options klu method=gear maxord=2 chgtol=1e-17
.tran 0.1u {tramp + 1m} 0 1u
.save v(vst) i(vmeter) v(xdut.ready) v(xdut.vddl) v(lx2) v(xboard.lx_mid)

.control
set num_threads=1

* XSPICE devices cut trtol to 1 unless told otherwise. With trtol at 7 and
* gear integration the slow ramp takes a thirteenth of the time points.
* The step is held to 1 us, because over 10 us steps the idle kit-cell
* flops changed state with no clock edge and started empty conversions.
set xtrtol=7
run

let i_coil = abs(v(xboard.lx_mid) - v(lx2)) / 23
let i_core = i(vmeter)

* Coil current over the whole run
meas tran coil_max max i_coil
let i_coil_max_ma = coil_max * 1e3
print i_coil_max_ma

* READY must rise once, with VDDL inside its range. It may follow the
* ramp for a few hundred mV at the very start, so its edge is its last rise.
let t_end = t_ramp + 1m - 1u
meas tran t_ready when v(xdut.ready)=1.0 rise=last
meas tran t_edge when v(xdut.ready)=0.1 rise=last
meas tran vddl_ready find v(xdut.vddl) at=$&t_ready
let t_before = t_edge - 1u
let t_after = t_ready + 10u
meas tran ready_before max v(xdut.ready) from=0 to=$&t_before
meas tran ready_after min v(xdut.ready) from=$&t_after to=$&t_end

* Supply windows
* The peak current is taken from one time constant of 0.5 ohm and 22 uF
* after the ramp up to 1 us before READY's edge, and again from 10 us after
* it to the end, which on the slow ramp covers the climb with the switches released.
* READY's edge itself charges the gates that it releases and takes the
* sequencer out of reset, so across it the charge is printed instead.
if ready_before < 1.0 and ready_after > 1.0 and t_after < t_end
  let t_open = t_ramp + t_source
  meas tran peak_after max i_core from=$&t_after to=$&t_end
  let core_max = peak_after
  if t_open < t_before
    meas tran peak_before max i_core from=$&t_open to=$&t_before
    if peak_before > core_max
      let core_max = peak_before
    end
  end
  meas tran q_edge integ i_core from=$&t_before to=$&t_after
  let i_vst_max_ua = core_max * 1e6
  let q_ready_pc = q_edge * 1e12
  let vddl_ready_v = vddl_ready
  let t_ready_ms = t_ready * 1e3
  print i_vst_max_ua q_ready_pc vddl_ready_v t_ready_ms
end
.endc
.end
