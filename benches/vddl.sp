vibra-invert logic rail bench

*==============================================================================
* vddl.sp  logic rail under its real load through one conversion
*==============================================================================

* The rail carries the sequencer as kit cells, the interface and the switch
* up shifters. The detector and the coil comparators are replaced by VST
* level sources, so one conversion with RCI on runs through every state but
* TAIL. INV_LEN is strapped to 8 and ZVS and ZCS come early, because each
* microsecond of clock costs about 28 time points over 2,500 MOS.
.param vdd=2.7
.param tpeak=0.7m tstop=0.8m
.csparam t_peak={tpeak}
.csparam t_stop={tstop}
.include $ROOT/build/gl/vibra_logic.spice
.include $ROOT/benches/lib/board.spice

*------------------------------------------------------------------------------
* Storage
*------------------------------------------------------------------------------

vstore vsrc 0 pwl(0 0 10u {vdd})
rstore vsrc vst 0.5
cstore vst 0 22u

*------------------------------------------------------------------------------
* Bias, rail and wells
*------------------------------------------------------------------------------

xbias vst 0 vbn vbp boost iboost bias_ok vibra_bias
xvddl vst vddl_reg vbn vbp 0 vddl_reg vok vibra_vddl
xbulksel vst vr lx1 vhi vws 0 vbn vibra_bulksel

* 0 V meter of the load current
vload vddl_reg vddl 0

*------------------------------------------------------------------------------
* Load: interface, sequencer and switches
*------------------------------------------------------------------------------

xiface vst vddl 0 vbn bias_ok vok ready rstn_l peak ov pol zvs zcs clk rci_en
+ inv0 inv1 inv2 inv3 inv4 inv5 inv6
+ peak_l ov_l pol_l zvs_l zcs_l clk_l rci_l
+ inv_l0 inv_l1 inv_l2 inv_l3 inv_l4 inv_l5 inv_l6
+ clkreq_l busy_l reset_l boost_l arm_l clkreq busy pd_reset boost zcs_arm
+ vibra_iface

* The kit-cell sequencer does not follow its RTL through a clocked
* transient. At the default charge floor of the truncation check its flops
* settle in the wrong state across clock edges (it stalls in WAKE or leaves
* TRANSFER early), and at a floor low enough to stop that the step
* collapses. So the RTL runs the conversion through d_cosim and the kit
* cells ride along on the same inputs as the rail's load, with their
* outputs open. The RTL's output buffers sit on VDDL, as in the harvest
* bench.
xsequencer vddl 0 clk_l rstn_l peak_l ov_l pol_l zvs_l zcs_l rci_l
+ inv_l0 inv_l1 inv_l2 inv_l3 inv_l4 inv_l5 inv_l6
+ gl_clkreq gl_busy gl_reset gl_boost gl_arm gl_s gl_x1 gl_x2 gl_pa gl_d1 gl_d2
+ vibra_logic

aread [0 inv_l6 inv_l5 inv_l4 inv_l3 inv_l2 inv_l1 inv_l0 rci_l zcs_l zvs_l
+ pol_l ov_l peak_l rstn_l clk_l]
+ [d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] read_bridge
.model read_bridge adc_bridge in_low=0.8 in_high=0.8 rise_delay=1e-10 fall_delay=1e-10
asequencer [d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] null sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vibra_sequencer.vvp"]
+ delay=1e-10
adrive [q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [b_d2 b_d1 b_pa b_x2 b_x1 b_s b_arm b_boost b_reset b_busy b_clkreq] drive_bridge
.model drive_bridge dac_bridge out_low=0 out_high=1.6 t_rise=1n t_fall=1n
xbclkreq b_clkreq 0 0 vddl vddl clkreq_l sky130_fd_sc_hd__buf_2
xbbusy   b_busy   0 0 vddl vddl busy_l   sky130_fd_sc_hd__buf_2
xbreset  b_reset  0 0 vddl vddl reset_l  sky130_fd_sc_hd__buf_2
xbboost  b_boost  0 0 vddl vddl boost_l  sky130_fd_sc_hd__buf_2
xbarm    b_arm    0 0 vddl vddl arm_l    sky130_fd_sc_hd__buf_2
xbs      b_s      0 0 vddl vddl en_s     sky130_fd_sc_hd__buf_2
xbx1     b_x1     0 0 vddl vddl en_x1    sky130_fd_sc_hd__buf_2
xbx2     b_x2     0 0 vddl vddl en_x2    sky130_fd_sc_hd__buf_2
xbpa     b_pa     0 0 vddl vddl en_pa    sky130_fd_sc_hd__buf_2
xbd1     b_d1     0 0 vddl vddl en_d1    sky130_fd_sc_hd__buf_2
xbd2     b_d2     0 0 vddl vddl en_d2    sky130_fd_sc_hd__buf_2

xswitches p1 p2 vr lx1 lx2 vst vhi vws vddl 0 ready
+ en_s en_x1 en_x2 en_pa en_d1 en_d2 vibra_switches

* Power nodes at rest
* No charge is moved, so each node only needs its wire load and a path
* to VSS, and S, MPA and the direct pairs switch into them unloaded.
rp1 p1 0 100k
rp2 p2 0 100k
rvr vr 0 100k
rlx1 lx1 0 100k
rlx2 lx2 0 100k
cp1 p1 0 0.5p
cp2 p2 0 0.5p
cvr vr 0 0.4p
clx1 lx1 0 0.6p
clx2 lx2 0 0.6p
cvddl vddl 0 0.3p
cib iboost vst 50f
carm zcs_arm 0 20f
crst pd_reset 0 20f

*------------------------------------------------------------------------------
* Board: host clock and straps
*------------------------------------------------------------------------------

* The piezo and coil of the board sit on their own nodes at rest.
xboard bp1 bp2 blx1 blx2 vst clk clkreq rci_en
+ inv0 inv1 inv2 inv3 inv4 inv5 inv6 vibra_board
+ vp0=0 vdd={vdd} rci=1 invlen=8

*------------------------------------------------------------------------------
* Detector and comparators
*------------------------------------------------------------------------------

* VST-level pulses through 10 kohm with 20 ns edges. PEAK falls before the
* conversion ends, as the detector's reset would clear it. ZVS ends EXTRACT
* after about 13 cycles and ZCS ends TRANSFER after about 16.
vpeak peak_src 0 pwl(0 0 {tpeak} 0 {tpeak + 20n} {vdd} {tpeak + 10u} {vdd}
+ {tpeak + 10.02u} 0)
vzvs zvs_src 0 pwl(0 0 {tpeak + 20u} 0 {tpeak + 20.02u} {vdd} {tpeak + 20.5u} {vdd}
+ {tpeak + 20.52u} 0)
vzcs zcs_src 0 pwl(0 0 {tpeak + 36u} 0 {tpeak + 36.02u} {vdd} {tpeak + 36.5u} {vdd}
+ {tpeak + 36.52u} 0)
rpeak peak_src peak 10k
rzvs zvs_src zvs 10k
rzcs zcs_src zcs 10k
rov ov 0 10k
rpol pol vst 10k

*------------------------------------------------------------------------------
* Run
*------------------------------------------------------------------------------

.options klu method=gear maxord=2
.tran 0.1u {tstop} 0 1u
.save v(vddl) v(vst) v(ready) v(busy) v(clkreq) i(vload)

.control
set num_threads=1

* XSPICE devices cut trtol to 1 unless told otherwise. The step is held to
* 1 us, because over 10 us steps a kit-cell flop of the idle sequencer was
* left between its states and drew 4 uA from the rail.
set xtrtol=7
run

* The conversion must start after READY and run through INVERT, which
* puts BUSY between 50 and 90 us
let t_check = t_peak - 1u
meas tran ready_at_peak find v(ready) at=$&t_check
meas tran t_busy when v(busy)=1.0 rise=1
meas tran t_idle when v(busy)=1.0 fall=1
let t_last = t_stop - 1u
meas tran vst_end find v(vst) at=$&t_last

* Range from 50 us before the peak, idle and clocked load
let t_open = t_peak - 50u
meas tran vddl_low min v(vddl) from=$&t_open to=$&t_stop
meas tran vddl_high max v(vddl) from=$&t_open to=$&t_stop
meas tran i_idle avg i(vload) from=$&t_open to=$&t_peak
meas tran i_conv avg i(vload) from=$&t_busy to=$&t_idle

let busy_us = (t_idle - t_busy) * 1e6
if ready_at_peak > 0.9 * vst_end and busy_us > 50 and busy_us < 90
  let vddl_min_v = vddl_low
  let vddl_max_v = vddl_high
  let i_load_idle_na = i_idle * 1e9
  let i_load_clocked_ua = i_conv * 1e6
  print vddl_min_v vddl_max_v i_load_idle_na i_load_clocked_ua busy_us
end
.endc
.end
