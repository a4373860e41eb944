=====================================
vibra-invert design review record
=====================================

1 Plan review
=============

The plan was reviewed before design work by reading and hand calculation,
with only the specification and the plan as input. Each fault below has its
failing case, its severity, the fix taken into the design, and the bench or
row that covers it. A cover marked pending is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - 1.0 V, RCI on, VST 2.2 V: a direct switch with its gate at VST passes
       only 0.9 V of a 1.3 to 1.7 V residual (k about 0.6)
     - high
     - bootstrapped gates on MA1, MA2, MB1, MB2
     - inversion bench, row inversion_ratio; rows main_function,
       main_function_typ
   * - R2
     - 2.0 V, RCI off: ZCS is already true when MPA closes, so TRANSFER ends
       at once with 8.7 mA in the coil
     - high
     - the ZCS comparator is armed only from the second cycle of TRANSFER
     - harvest rows efficiency, efficiency_typ; sequencer bench case
       "ZCS already high when TRANSFER starts"
   * - R3
     - a late ZCS reverses the coil current and, with every switch open,
       drives LX1 and VHI towards 25 to 40 V
     - high
     - ZCS biased early, the rest through the body diode of MPA (well at
       VST), FREEWHEEL after every transfer and timeout, LX1 kept out of VHI
     - row coil_node_max; row efficiency_mismatch; sequencer bench timeout
       cases; ZCS turn-off current over mismatch (pending)
   * - R4
     - VST 2.2 V, ss_cold: an nMOS follower leaves VDDL at 1.0 to 1.2 V
     - high
     - pMOS pass regulator with an error amplifier, VDDL 1.45 to 1.8 V
     - vddl bench, rows vddl_range_min, vddl_range_max
   * - R5
     - 2.0 V, RCI off: the filter is still falling when SETTLE ends, so
       PEAK fires again
     - high
     - the filter is reset with the hold, and the comparator is armed only
       after the hold has risen by a fixed step
     - harvest rows low_amplitude_false_detections,
       low_amplitude_extractions
   * - R6
     - 2.0 V, RCI off: the 4.0 V peak lies inside the OV window, and the
       detect bench never reached 2 VP0
     - medium
     - OV armed only with RCI on; the detect bench starts from an empty
       piezo at the source's trough
     - detect bench, rows detection, detection_corners; rows piezo_max_*
   * - R7
     - VST ramped to 2.2 V in 10 ms: the drivers are released before VDDL
       exists, and MPA with MNX2 shorts storage
     - high
     - PARK is the drivers' reset state until READY; up shifters are
       reset-dominant
     - powerup bench, rows powerup_coil_current, powerup_supply_current
   * - R8
     - floating coil nodes ring at 269 kHz with Q about 700, so a harvest
       run takes 5 to 20 CPU minutes
     - medium
     - PARK holds both coil ends at VSS between conversions
     - CPU time of one harvest run at tt, recorded in the README
   * - R9
     - the loss budget left out the piezo's 10 ohm (3.4 % in extraction)
     - medium
     - budgets recomputed: about 76 % at 2.0 V, RCI off, RCI gain about 2.3
     - the behavioural model (pending)

2 Second review of the plan
===========================

A second reading of the plan and the specification gave the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - RCI off, 0.8 and 1.0 V: emptying the piezo after the rectifier stops
       takes 18 to 26 us, over the 16-cycle TAIL bound, so every conversion
       times out and burns the coil energy
     - high
     - TAIL bounded at 64 cycles; a timeout still goes to FREEWHEEL,
       because after 64 us the sign of the coil current is unknown
     - sequencer bench case "TAIL bound near 64 cycles"; row
       tail_low_amplitude (0.8 V, RCI off, tt)
   * - S2
     - RCI on, 1.0 V: with the rectifier's pMOS wells at VR, the collapse
       of VR at the end of extraction forward-biases P1 to the well and
       drains the residual
     - high
     - the rectifier's pMOS wells are tied to VHI = max(VST, VR), a port
       added to vibra_nvc
     - rows main_function, main_function_typ, inverted_residual
   * - S3
     - the d_cosim sequencer draws no current, so VDDL is never loaded by
       the clocked logic, and its droop and stability go untested
     - medium
     - the vddl bench loads VDDL with clocked kit flip-flops; the
       sequencer's outputs pass kit buffers on the real VDDL node
     - vddl bench, rows vddl_range_min, vddl_range_max; phase margin of
       the VDDL loop in a block run (70 degrees worst, ff_hot at 3.6 V), not
       yet a row (pending)
   * - S4
     - RCI off with INV_LEN strapped to 0: the EXTRACT bound of
       inv_len/2 + 8 cycles ends extraction at 8 us with 3.7 V on the piezo
     - high
     - EXTRACT bounded at a fixed 64 cycles
     - sequencer bench case "EXTRACT bound near 64 cycles"; row
       extraction_short_strap (2.0 V, RCI off, INV_LEN 0, tt)

3 Review of the changed plan
============================

The plan was changed during the first cut: the rectifier's pMOS wells moved
to VHI, the sequencer drives one enable per switch group, EXTRACT and TAIL
got fixed 64-cycle bounds, ZVS and ZCS act on the switches through held
flags, INVERT got open cycles on each side, and the bias is handed out as
gate voltages of unit devices. A reviewer with only the specification and the
changed plan worked the cases below through it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - 2.0 V, RCI off: a pMOS bias set against VST and placed in the detector
       on VHI = 4.0 V gets 1 V more gate drive and draws about 25 uA from the
       piezo
     - high
     - the detector takes only VBN sinks and builds its pMOS bias on its own
       supply
     - idle bench (90 nA at tt); harvest rows efficiency, efficiency_typ
   * - C2
     - a two-flop synchroniser on the raw ZVS can miss its 0.2 to 0.6 us
       pulse at the end of EXTRACT, and TAIL then waits for a ZVS that never
       comes
     - high
     - the state register samples the held ZVS flag, not the comparator, and
       moves only while the flag is still set
     - sequencer bench cases "second ZVS goes to TRANSFER at once" and the
       RCI-off conversions; harvest rows
   * - C3
     - LX1 rests exactly at VSS when EXTRACT starts, so a ZVS that mismatch
       leaves high at rest ends EXTRACT at once and inverts a peak that was
       never extracted
     - high
     - ZVS has a designed trip point of -37 mV (6.3 mV sigma), and its flag
       is armed only after ZVS has been seen low in the state
     - sequencer bench case "ZVS high from the start does not end EXTRACT";
       efficiency_mismatch (5 samples)
   * - C4
     - the ZCS flag closed MNX2 at once, so the early-trip current freewheeled
       instead of finishing into storage (1.3 % at 1 mA, 5.3 % at 2 mA)
     - medium
     - the ZCS flag opens MPA only; MNX2 closes with FREEWHEEL two to three
       cycles later, so the rest of the current finishes through the body
       diode of MPA
     - sequencer bench case "ZCS opens MPA at once and leaves the rest to
       its body diode"; harvest rows
   * - C5
     - with the rectifier's wells at VHI, body effect raises the residual
       by about 0.1 V, and at ss_cold the next peak at 1.0 V with RCI could
       reach an OV knee set at 3.5 V
     - medium
     - none in the circuit: the knee lies at 3.87 V (ff_hot) to 4.37 V
       (ss_cold), and the peak at 1.0 V with RCI is 3.02 V at tt
     - rows main_function, main_function_typ; OV knee in the rectifier's
       block run
   * - C6
     - ZCS armed 3 to 5 us after MPA closes lets a short transfer reverse
       before the arm
     - low
     - zcs_arm rises on the second clock edge after MPA closes (1 to 2 us),
       whichever way TRANSFER was entered
     - sequencer bench case "an unarmed ZCS leaves MPA closed"
   * - C7
     - TAIL to TRANSFER drops the direct pair and closes MNX1 and MPA at the
       same instant, and the drivers interlocked only S with MNX1 and MNX2
       with MPA, so an overlap shorts VST into P2 through MPA and MB2
     - low
     - the drivers of MNX1 and MPA wait until both direct pairs' gates are
       sensed low, and the pairs wait for MNX1 and MPA (gaps of 9 to 11 ns
       and 1.4 to 1.6 ns at tt and ss_cold)
     - block run of the switch interlock; harvest rows
   * - C8
     - d_cosim draws nothing from VDDL, so no bench loads the rail with the
       sequencer's clocked current
     - medium
     - the vddl bench loads VDDL with clocked kit flip-flops; the sequencer's
       outputs pass kit buffers on VDDL; the idle and power-up benches hold
       the sequencer as kit cells
     - vddl bench, rows vddl_range_min, vddl_range_max

4 Review of the first landed circuit
====================================

The first whole converter was reviewed after it landed: its cells, benches,
measurement code and configuration were read, block decks were run at one
corner, and the harvest bench was run at the locked points and at points
that no row names. The findings and their covers are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - 1.0 V, RCI on, VST 2.2 V, tt, mismatch samples 2 and 4: after the
       release that follows inversion the filter steps onto the residual,
       the step detector arms on an absolute level that the residual alone
       crosses, and the hold's overshoot fires PEAK 25 to 430 us later
     - high
     - the filter and the hold are emptied during RESET; in an analog
       hold-off of about 200 us after it the filter refills from VR and the
       hold is preset to the shifted input; the detector
       arms once the hold has risen about 0.45 V since the hold-off, through
       a coupling capacitor; PEAK is gated by the hold-off; mirror units of
       the tracking amplifier four times and of the comparator twice the area
     - release bench, rows release_quiet (20 samples) and
       release_quiet_corners; goal detector_rest_margin_mv on the rest
       offset and the comparator trip point, each at its mean less three
       sigma over 20 samples; row main_function_typ
   * - F2
     - VHI sags one threshold below max(VST, VR): 0.30 V at ff_hot, 3.6 V,
       2.0 V; 0.48 V below VST at tt, 2.2 V, 1.0 V
     - medium
     - a common-gate comparator, its reference enabled by VR, drives two
       selector switches through a Schmitt stage and break-before-make
       gates, with about 4 mV of hysteresis switched by its own decision;
       the cross-coupled pair stays for start-up. A first version without
       hysteresis tied VR to VST and stalled the ff_hot harvest run
     - vhi bench with a dwell of VR at VST plus and minus 3 mV, rows
       vhi_margin_slow (-20.3 mV least), vhi_margin (-108.7 mV least) and
       vhi_selector_idle; harvest at ff_hot, 2.0 V, RCI on
   * - F3
     - the tail after the early ZCS trip runs through MPA's body diode for
       about 2.4 us a conversion, and ngspice credits it all to storage
     - medium
     - a cascoded 7:8 ZCS pair near weak inversion trips at about 5 mV
       across MPA (0.70 mV sigma), which leaves 0.27 to 0.89 mA in the coil
       and at most 3.9 nJ of tail; ngspice still credits 73 to 85 % of that
       tail to storage, and the loss table counts it as lost
     - zcs_turnoff bench, rows zcs_turnoff_current and
       zcs_turnoff_current_mismatch (10 samples), zcs_tail_energy and its
       mismatch row
   * - F4
     - the inversion ratio was abs(v_end / v_start), so with the direct
       switches held open the bench printed 0.9999 and met its row
     - high
     - k is the signed ratio -v_end / v_start, and the bench prints the
       largest coil current from P1 to P2, which must reach 2.8 mA
     - inversion bench, rows inversion_ratio and inversion_current; with
       EN_D1 held low k is -0.9999 and the current 0.6 uA
   * - F5
     - the inverted residual was read from abs(V(P1) - V(P2)), so a residual
       of the peak's own sign met the row
     - high
     - the residual is taken in the sense opposite to its half-wave's peak,
       so one that was not inverted is negative
     - row inverted_residual; measurement tests of a same-sign residual on a
       P1 and on a P2 half-wave
   * - F6
     - READY followed a VDDL-good detector that tripped near 1.3 V at tt,
       below the rail's 1.45 V floor, and the power-up bench stopped at
       READY, so on a 10 ms ramp nothing was judged from VST 1.3 to 2.2 V
     - high
     - READY follows VOK, a copy of the regulator's pair that reports once
       VDDL exceeds its reference by about 40 mV, latched and delayed; the
       power-up bench runs to the end of the ramp plus 1 ms on both ramps
     - powerup bench, rows powerup_ready_vddl_min and _max (1.57 to 1.73 V
       on 1 us ramps), powerup_coil_current and powerup_supply_current over
       the whole run (both pending: the gate-level sequencer starts a
       conversion after READY with no input)
   * - F7
     - the supply window opened 10 us after the ramp, past the crowbar and
       recharge currents of the first cut
     - medium
     - the window opens one time constant of the storage model (0.5 ohm,
       22 uF) after the ramp; the boost refill pMOS are long, which took
       the current before READY from 1.4 mA to 25 uA or less
     - row powerup_supply_current (pending, see F6)
   * - F8
     - the vddl bench loaded the rail with eight flip-flops and a buffer, and
       the loop had no phase-margin bench
     - medium
     - the vddl bench loads the rail with the gate-level sequencer, the
       interface and the switch shifters clocked through one conversion,
       which showed load bursts of 3 to 7 uA; the decoupling doubled to
       160 pF; the vddl_loop bench breaks the loop at the sense pin VFB and
       reads a margin only between 0 and 180 degrees
     - rows vddl_range_min and _max with 5-sample mismatch rows at tt,
       vddl_phase_margin
   * - F9
     - every conversion started after the peak counted as an extraction, so
       three empty conversions met low_amplitude_extractions
     - medium
     - an extraction must leave the piezo below 75 % of its peak in the
       peak's sense and deliver over 20 % of 0.5 CP Vpk^2 into storage
     - row low_amplitude_extractions; measurement tests of a stuck
       conversion, one that delivers nothing and three empty ones
   * - F10
     - a start-up that never lets go (about 1.5 uA of kick) met the 8 nA
       floor
     - medium
     - a ceiling of 32 nA, twice the nominal reference, on the same figure
     - startup bench, row bias_startup_ceiling; with the start-up held on
       the figure is 381 to 1589 nA
   * - F12
     - make test in a new clone stopped with "No module named pytest"
     - medium
     - the test target installs requirements.txt with the interpreter that
       runs the tests
     - make test in a clean clone with an empty HOME; .ci/run
   * - F13
     - OV knee at 3.86 V at ff_hot, 3.6 V, so every second half-wave at
       1.5 V with RCI on is an OV conversion
     - medium
     - knee re-centred on three pMOS diodes, a long MOD and one wide sink:
       4.28 to 4.72 V over corners
     - ovknee bench, rows ov_knee_low, ov_knee_high and their mismatch rows
       (8 samples); piezo ceiling rows; the spread is listed (ov-knee-spread)
   * - F11
     - one harvest run cost 4.4 to 6.2 CPU minutes alone, and CI took 29
       minutes on eight cores before the drawn block and the new benches
     - high
     - bypass with reltol 5e-4 in the harvest deck, judged against a
       reltol 1e-4 reference at every locked point at tt; the rectifier's
       30 instances merged into 12
     - CPU time of one harvest run and the wall time of CI, recorded in the
       README
   * - F14
     - detection fired 57 to 69 mV below the half-wave maximum against
       about 25 mV in the plan
     - low
     - the comparator's tail doubled to 8 nA; the lag is still 50 to 60 mV
       at 100 V/s in the release bench, because the comparator's delay at
       small overdrive dominates
     - rows detection, detection_corners, detection_block (extracted)
   * - F15
     - extracted detector at rest, ff_hot, 0.8 V: 65 fF on the 35 pA
       charger gate NG leaves the tracking loop 30 degrees
     - medium
     - 8 nA tail, 1:1 charger, NG in one channel
     - track bench, extracted block, row tracking_phase_margin

5 Review of the second changed plan
===================================

The plan changed again with the repairs of section 4: the detector arms on
a relative step after an analog hold-off, VHI comes from a biased selector,
READY follows a regulation-good signal of the logic rail, the ZCS threshold
moves down, the OV knee is re-centred and the harvest deck runs with bypass.
A reviewer with only the specification, the plan and a list of these
changes worked the cases below through them, by hand calculation, a small
behavioural model of the arming and small decks of the kit's devices. No
block netlist was given to the reviewer. The table gives the findings with
the fix taken and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - a piezo already swinging steadily when READY rises: the hold is
       preset near the top of the swing, a peak hold never rises 0.45 V
       above that again, and nothing releases the detector, so no
       extraction ever comes; in a transistor run at tt the detector
       released at 22 ms on a 2.0 V swing stayed silent for 38 ms
     - high
     - until it is armed, a sink of about 8 nA pulls the hold down while the input
       is below it and RISE is held at VSS, so the step counts from the
       last valley
     - warmstart bench, rows warm_start (release at the peak and after it,
       1.6 and 2.0 V, every corner: no maximum missed) and warm_start_low
       (0.8 and 1.2 V, tt), which is pending: at 0.8 V the rectifier barely
       conducts on a symmetric swing, so no PEAK comes until a start
       conversion is built
   * - R2
     - RISE floats on 1 pF and its reset switch leaks 4 to 140 pA at
       ff 70 C, so an amplitude that grows over hundreds of milliseconds
       never arms
     - high
     - the valley reference of R1 limits the time RISE must hold to one
       rise of a half-wave
     - warmstart bench; a slow amplitude ramp was not run
   * - R3
     - a vibrating piezo powers VHI through the start-up pair before VST
       and VDDL exist, so the switch drivers sit on undefined inputs and S
       could empty the piezo into the coil (about 4.3 mA at 2.0 V)
     - high
     - not built: the power-up bench still starts with the piezo at rest
     - listed (powerup-vibrating-piezo)
   * - R4
     - the OV knee reaches 4.72 V at a corner with 91 mV sigma from 8
       samples, so 3 sigma sits at 4.99 V against the 5.0 V ceiling
     - medium
     - not changed: every harvest ceiling row is met (4.16 V at tt, 2.0 V,
       RCI on)
     - piezo ceiling rows; listed (ov-knee-spread)
   * - R5
     - the coil energy left at the ZCS trip runs through the MPA body
       diode, whose vertical PNP sends most of it to the substrate in
       silicon, while ngspice credits it to storage
     - medium
     - the ZCS threshold is lowered (section 4, F3); the loss table counts
       the tail as lost
     - zcs_turnoff bench, rows zcs_tail_energy and its mismatch row
   * - R6
     - VOK can rise while the reference is still climbing, so READY rests
       on its delay alone
     - medium
     - the power-up bench judges VDDL as READY rises
     - rows powerup_ready_vddl_min and _max (1.57 to 1.73 V on the 1 us
       ramps)
   * - R7
     - a plain inverter on the hold-off timer would draw up to 21 nJ a
       conversion at ff 3.6 V while the timer crosses on 4 nA
     - low
     - none needed: the inverter on TIMER is w = 0.42 um, l = 8 um
     - not measured per conversion
   * - R8
     - 22 harvest runs at 5 to 7 CPU minutes leave little of the 30-minute
       CI budget for the new benches
     - low
     - the whole CI is timed on a clean clone
     - CI wall time in the README

The reviewer found no fault in the hold-off length (165 to 270 us against a
31 us filter), the detection point at 0.8 V with RCI off, false trips at
rest, the STEP fall against SETTLE, the conversion timing, the VHI reservoir
dip, the boost refill after a fast ramp, the idle budget (about 115 nA) and
the harvest tolerance setting.
