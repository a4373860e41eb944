vibra-invert logic rail loop bench

*==============================================================================
* vddl_loop.sp  phase margin of the logic rail regulator
*==============================================================================

* The loop is broken at the sense input VFB with a 0 V source in series and
* a current source beside it, and the two injections are combined after
* Middlebrook and Tian, so the DC loop stays closed and both sides of the
* break keep their own impedance.
.param vdd=2.7
.param iidle=10n iclocked=1.2u ccells=1.2p
.csparam i_clocked={iclocked}

*------------------------------------------------------------------------------
* Storage, bias and regulator
*------------------------------------------------------------------------------

vstore vsrc 0 {vdd}
rstore vsrc vst 0.5
cstore vst 0 22u

* BOOST is low, as it is at rest and at the edges of every conversion.
rboost boost 0 1meg
xbias vst 0 vbn vbp boost iboost bias_ok vibra_bias
xvddl vst vddl vbn vbp 0 vfb vok vibra_vddl

*------------------------------------------------------------------------------
* Break
*------------------------------------------------------------------------------

vinj vfb vddl dc 0 ac 1
iinj 0 vddl dc 0 ac 0

*------------------------------------------------------------------------------
* Load
*------------------------------------------------------------------------------

* The sequencer, interface and switch shifters as their capacitance and a
* constant current. At rest they draw 11 to 18 nA, which the idle load
* rounds down, and over a conversion up to about 1 uA on average (vddl
* bench, schematic), which the clocked load rounds up. Their small-signal
* capacitance is 1.19 pF at tt and 1.23 pF at ff_hot (AC of the cells at
* rest, schematic). A current sink adds no damping of its own.
cwire vddl 0 0.3p
ccells vddl 0 {ccells}
iload vddl 0 dc {iidle}

*------------------------------------------------------------------------------
* Run
*------------------------------------------------------------------------------

.nodeset v(vbn)=0.6 v(vddl)=1.6

.control
set num_threads=1

* Idle load
op
let vddl_idle = v(vddl)
ac dec 40 0.1 100meg
let tv = -v(vddl) / v(vfb)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 0.1 100meg
let ti = 1 / (-i(vinj)) - 1
let tv_run = ac1.tv
let t = (tv_run * ti - 1) / (tv_run + ti + 2)
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
meas ac dc_db_idle find t_db at=0.1
meas ac f_idle when t_db=0 fall=1
meas ac ph_idle find t_deg at=f_idle

* Clocked load
alter @iload[dc]=$&i_clocked
alter @vinj[acmag]=1
alter @iinj[acmag]=0
op
let vddl_clocked = v(vddl)
ac dec 40 0.1 100meg
let tv = -v(vddl) / v(vfb)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 0.1 100meg
let ti = 1 / (-i(vinj)) - 1
let tv_run = ac3.tv
let t = (tv_run * ti - 1) / (tv_run + ti + 2)
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
meas ac dc_db_clocked find t_db at=0.1
meas ac f_clocked when t_db=0 fall=1
meas ac ph_clocked find t_deg at=f_clocked

* A margin is read only where the loop has gain at DC, the rail regulates
* inside its range and the margin lies between 0 and 180 degrees. The
* phase is unwrapped, so a loop whose phase climbs through a right-half-
* plane pole would otherwise print more than 180 degrees and pass. Each
* load's figures sit in the plot of its own run.
let pm_idle_deg = 180 + ac2.ph_idle
let pm_clocked_deg = 180 + ph_clocked
let fc_idle_khz = ac2.f_idle / 1e3
let fc_clocked_khz = f_clocked / 1e3
let vddl_idle_v = op1.vddl_idle
let ok_idle = ac2.dc_db_idle gt 0 and vddl_idle_v gt 1.45 and vddl_idle_v lt 1.8
let vddl_clocked_v = op2.vddl_clocked
let ok_clocked = dc_db_clocked gt 0 and vddl_clocked_v gt 1.45 and vddl_clocked_v lt 1.8
let in_range = pm_idle_deg gt 0 and pm_idle_deg lt 180 and pm_clocked_deg gt 0 and pm_clocked_deg lt 180
if ok_idle and ok_clocked and in_range
  let pm_deg = pm_idle_deg
  if pm_clocked_deg lt pm_deg
    let pm_deg = pm_clocked_deg
  end
  print pm_idle_deg pm_clocked_deg pm_deg fc_idle_khz fc_clocked_khz
end
.endc
.end
