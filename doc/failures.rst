===============================
vibra-invert design failures
===============================

Each note gives what failed, its cause and its fix.

1 Blocks
========

Wide switch devices
  The first switch netlists stopped ngspice with "could not find a valid
  modelname". The kit bins the 5 V devices on total width up to 1.01 mm.
  Devices of the switches are now repeated instances of 400 um or less, with
  10 um fingers.

ZCS offset against delay
  The first ZCS pair (W=4 L=2) had 3.7 mV of offset sigma against a 13 mV
  early threshold, which left no 3 sigma margin. W=8 L=4 brought the offset
  down but made the comparator take 215 ns at 10 mV overdrive. The pair is now
  W=6 L=3 with three bias units (2.9 mV sigma, about 100 ns).

ZCS early threshold leaving a body-diode tail
  The W = 6, L = 3 pair tripped at 13.6 mV across MPA and left 1.46 mA in
  the coil at tt and 1.99 mA at ff_hot, whose tail through the MPA body
  diode reached 13.6 nJ against 7.5 nJ. A 9:10 pair of W = 5, L = 8 units
  with a 4 mV threshold met every turn-off row, but one mismatch sample
  tripped at 1.1 mV, because the pair ran in moderate inversion and its
  threshold moved about 3.2 mV for each factor of e in the boost current.
  The pair is now 7:8 units of W = 12, L = 4 near weak inversion behind a
  cascode biased from a resistor under the reference diode. It trips at
  5.2 to 5.8 mV over the corners (0.70 mV sigma), which leaves 0.27 to
  0.89 mA and at most 3.9 nJ over the samples (zcs_turnoff bench,
  schematic).

Inversion deck with a grounded piezo
  The first inversion deck tied the piezo source to ground instead of across
  P1 and P2, so the residual never rang through the coil. The source now sits
  in series with CP between the terminals.

Clock source setting the time step
  The first host clock was a free-running pulse source gated by CLKREQ. Its
  edges forced time points every 0.5 us for the whole run, and 1.6 ms of a
  quiet half-wave took 45 s. The clock is now an XSPICE ring that holds no
  events while stopped.

Time points of a conversion
  One conversion took about 7,000 time points of 25 ms each, because XSPICE
  devices cut trtol from 7 to 1 and every clock edge then needed 40 points.
  The harvest deck sets xtrtol to 7, which cut the points of a conversion by
  about three times and moved its delivered energy by 0.5 %.

Sequencer never reset in the whole converter
  A deck that starts from an operating point has READY high from time 0, so
  the RTL in d_cosim never saw a reset edge and every enable was unknown. At
  the first peak all switches closed together and drew 508 nJ from storage.
  The d_cosim wrapper now gives one reset pulse at 1 ns.

Bias in its zero state from the operating point
  At ss_cold with VST = 2.2 V the harvest deck's operating point settled with
  the beta multiplier off (VBN 0.32 V, BIAS_OK low, VDDL 0.31 V), because its
  start-up acts only on a rising supply. No conversion ever started. The
  harvest deck now ramps the storage from 0 V in 100 us, and READY then rises
  at 0.59 ms. The same ramp in the detect deck let PEAK rise during the ramp,
  before the deck's own RESET pulse, because the arm latch of the detector has
  no reset of its own there. The detect deck keeps its steady supply.

Harvest runs stopped by the time-out
  Under a full sign-off run on eight cores, the RCI-on harvest runs took over
  20 minutes and were stopped at the bench's time-out. The time-out is now 90
  minutes, and the CPU time of one run is recorded in the README.

Time reversal in the d_cosim shim
  The Icarus shim of d_cosim printed "Error: time reversal" whenever ngspice
  rejected a time point after the RTL had advanced, by 20 to 45 ps, and any
  such error voids a run. The RTL and its wrapper now use a 1 ns precision,
  which is the shim's tolerance for a rollback.

VHI dead zone starving the detector at 1.0 V with RCI on
  In one mismatch sample at 1.0 V with RCI on and VST = 2.2 V, the first
  half-wave peaked at 1.99 V and PEAK never rose. VHI had sagged to 1.77 V,
  below VR, so the detector's own supply max(VHI, VR) sat on its input. This
  is open: the bulk selector needs a bias so that VHI holds max(VST, VR).

Measure of a differential voltage
  A ``.meas`` on ``v(p1,p2)`` failed with "no such vector" once ``.save``
  limited the saved nodes. The deck measures ``par('v(P1)-v(P2)')``.

Comparator hysteresis of the peak detector
  The first comparator (nMOS input) gave 22 mV of hysteresis against 13 mV
  calculated, because its devices ran in moderate inversion and not in weak
  inversion. The input pair and the loads were re-ratioed.

VHI dead zone
  The cross-coupled bulk selector leaves VHI about one pMOS threshold below
  max(VST, VR) while VR is near VST. The peak detector on VHI was starved and
  fired at 68 % of the maximum (ss_cold, 1.2 V) and 82 % (tt, 1.6 V). The
  detector now selects its own supply, max(VHI, VR), with a biased
  common-gate comparator. VHI itself sagged until the biased selector came
  in, and it now holds max(VST, VR) within 14 to 20 mV on
  slow crossings (vhi bench, schematic).

Hold charger running backwards
  With its source at VR, the hold charger conducted from the hold back into
  VR after the peak, so the hold followed VR down and no peak was seen. A
  mirror offset from channel-length modulation kept the charger on. The
  charger now runs from the detector's own supply and its push mirror is
  5:4 stronger.

Tracking loop without a crossover at 4.8 V
  With VHI at 4.8 V the charger sat in triode, the loop gain stayed below 1
  and no phase margin could be measured. A follower now shifts the input
  down, and the loop and comparator have pMOS inputs.

Hold overshoot after the reset with RCI on
  With RCI on, the detector was released after inversion while the piezo
  still held about 1.07 V, so the filter stepped from 0 V to VR and the
  hold was charged onto a nearly flat input. The hold then overshot the
  shifted filter node by about 9 mV, and the step detector armed on an
  absolute level that the residual alone already crossed. In two of five
  mismatch samples at tt (1.0 V, VST 2.2 V) the comparator fired 25 to
  430 us after the conversion, and the second conversion inverted the
  residual back. The release bench shows the same case on the block alone
  (one early PEAK in 20 samples with the old detector). The filter is now
  never reset, the hold is preset to the shifted input during an analog
  hold-off of about 200 us after RESET, and the step detector measures the
  hold's rise since the hold-off through a coupling capacitor. The mirror
  units of the tracking amplifier were made four times larger and the
  comparator's twice, which brought the spread of the offset at rest from
  8.8 to 4.8 mV and of the trip point from 3.5 to 2.6 mV (one sigma).

Arm latch set by one time step
  The first relative-rise detector kept the arm latch of the first cut,
  reset by the hold-off. Where ngspice stepped over the end of the hold-off
  in one 10 us point, the NOR latch settled in its armed state, so the
  detector was armed with no rise at all. The latch was taken out: STEP
  can only rise while the hold follows a rising input, so PEAK is STEP and
  BEL.

PEAK outlasting SETTLE
  Without the arm latch, PEAK followed STEP, and STEP falls on nA about
  30 us after RESET rises, longer than the 16 cycles of SETTLE. With RCI off
  the hold and the shifted input both sit near 0 V in SETTLE, so BEL stayed
  high and the sequencer saw PEAK again as it entered PARK and started a
  second, empty conversion at once. Efficiency at 2.0 V with RCI off fell
  to 57 % at tt, and at 0.8 V with RCI on one mismatch sample inverted its
  residual back and then never converted again (see the open note on
  recovery). PEAK is now also gated by HOLDN, which falls with RESET.

Deck parameters in a control section
  The release bench first wrote its windows as ``{tfall-1m}`` inside the
  control section, where ngspice does not expand deck parameters, so every
  figure failed. The times now reach the control section through
  ``.csparam``.

Inversion ratio without its sign
  k was abs(v_end / v_start), so a residual that never rang met the 0.8 row
  with 0.9999. k now keeps its sign (about -1 when nothing rings), and the
  inversion's peak coil current must reach 2.8 mA.

Inverted residual and extractions counted without a sign
  The residual was read from abs(V(P1) - V(P2)), so a residual of the
  peak's own sign met the inverted_residual row, and every conversion
  started after a peak counted as an extraction. The residual is now taken
  in the sense opposite to its half-wave's peak, and an extraction must
  leave the piezo below 75 % of its peak and deliver over 20 % of its
  energy into storage.

Comparator wiring on the drawn detector
  The first extracted layout missed detection_block at ff_hot, 0.8 V
  (91.78 %, one sample). The comparator's load nodes NA and NB carried 130
  to 165 fF of wiring, because every load unit had its own guard ring in a
  250 um row, and NA and NB ran on neighbouring tracks with 40 fF between
  them. The load units now share one guard ring, and NA and NB sit at
  opposite ends of every channel and trunk. After the filter reset came
  back (one device more, so other mismatch draws), one sample gave 91.19 %;
  the comparator's tail was doubled to 8 nA, and the least is 92.14 %.

Inner subcircuits of a drawn block
  The track and comptrip benches stopped with "unknown subckt
  vibra_peakdet_track" once the detector had its layout key, because the
  extracted netlist is flat. The loop and the comparator are listed as
  cells whose schematic is taken from the detector's file.

Filter charge holding up VR
  With the filter never reset, its 9.8 pF pulled the floating VR back up to
  0.9 V after an extraction with RCI off, since no rectifier device drives
  VR below a threshold. The next peak at 0.8 V then raised the hold by
  0.41 V only, short of the 0.45 V step, and the converter stopped after
  its first conversion. The filter is emptied with the hold during RESET
  again, and the hold-off lets it refill from VR before the hold is preset.

Harvest run stalled by the biased VHI selector
  With the first biased selector, the harvest run at ff_hot, 2.0 V with RCI
  on and VST = 3.6 V reached 13.1 ms and then took steps of about 7 ns. The
  comparator had no hysteresis, and its two selected switches conducted
  together while it changed state. Once VR passed VST, VR was tied to VST
  and the piezo current ran into storage, which held VR 2 to 3 mV above VST
  and the comparator in its linear range. The VHI-level shifter, sitting at
  its trip point, then oscillated at about 5 MHz against the sag of its own
  supply. At VST = 3.6 V the piezo peaks just above VST, so the tie lasted
  for milliseconds. The selector now has about 4 mV of hysteresis switched
  by its own decision, a Schmitt stage and break-before-make gates, and the
  vhi bench parks VR at VST plus and minus 3 mV. Its bias costs 0.45 % of
  the power at 1.0 V with RCI on and 0.28 points of efficiency at 2.0 V
  (harvest, tt, schematic). The detector's own max(VHI, VR) selector may no
  longer be needed, but it stays, because the detector is drawn.

Metastable polarity latch
  The NAND latch that first formed POL settled metastable at the operating
  point and drew 7 to 25 uA in idle. POL is now a single-ended sense with an
  inverter.

VDDL sag under the clocked load at ss_cold
  With VST at 2.2 V and the clocked load of the vddl bench, VDDL fell to
  1.43 V at ss_cold against its 1.45 V minimum. The tail boost was a 1:1
  copy of one pass unit capped by eight VBN units, and those units sat in
  triode under the boost mirror, so the tail stopped near 50 nA. The copy is
  now mirrored four times into twelve cap units, and VDDL holds 1.51 V or
  more at every corner.

Balanced up-shifter latches before VDDL
  While VDDL was still 0 V, both inputs of each up shifter were low and its
  latch sat balanced in simulation, with both output inverters half on. Five
  shifters drew 200 uA from the storage node for the first 20 us of a 1 us
  ramp. The shifters are now reset-dominant: READY low holds each latch
  with its output low, and opens the input side only once READY rises.

Switch up shifters fighting their inputs while VDDL rises
  The level shifters of vibra_switches take their input on an nMOS gate and
  an nMOS source, and their latch pMOS are sized against a 1.45 V input.
  While VDDL was still near 0.8 V, an EN output that was already high only
  half-opened its pull-down, and two latches drew 13 uA from the storage
  node. A first hold on the latch node fed by the source input then drew
  current out of every high EN output through that input and held VDDL at
  0.85 V, so READY never rose. Both input paths now have a series nMOS that
  READY closes, and RB holds each latch until then.

Crowbar current of slow detectors
  The READY delay's Schmitt trigger (33 uA while its capacitor crossed the
  thresholds) and the two inverters after the bias-good sense (46 uA) drew
  current from the storage node for tens of microseconds on each power-up,
  because their inputs move on a few nA. Those stages are now long (l = 8
  and 4 um, the Schmitt trigger with its ratios kept).

Power-up window closing on READY's own edge
  The power-up supply figure ended at READY = 1.0 V, which lies on READY's
  own edge, so it caught the charging current of every gate that READY
  drives (84 uA). The window now closes as READY leaves 0.1 V.

Late recharge of the S boost capacitor (open)
  On 1 us ramps to 3.6 V at ss_cold and ff_hot, the boost capacitor of S
  (18 pF between TS and BS) is left a volt or more below the storage node
  by the ramp, and recharges later through XMP37 over some tens of ns, which
  draws 1.4 mA from storage before READY. When the recharge happens moves
  with the time steps: a tt run at 3.6 V that stopped at another time showed
  1.18 mA, and the sign-off run at tt shows none. The power-up supply figure
  went from
  1646 uA (first cut) to 62 to 84 uA (reset-dominant up shifters, long
  slow stages) to 17.8 uA at tt with these spikes left at the two corners
  (switch shifter holds, window before READY's edge). The refill pMOS of S
  and of the four direct switches are now long (w = 0.42 um, l = 8 um), and
  before READY the 1 us ramps draw 12 to 25 uA at every corner. The row
  stays open, for this and for the conversion after READY below.

Conversion started by the gate-level sequencer after READY (open)
  Once the power-up bench ran to the end of the ramp plus 1 ms, the
  gate-level sequencer raised CLKREQ and BUSY about 0.18 ms after READY at
  ff_hot, 3.6 V, with PEAK and OV low, and closed MPA before S. The coil then
  took 3.2 mA and the storage up to 135 mA. With 10 us steps the same
  kit-cell flops had left their states with no clock edge, and the step is
  now held to 1 us in the power-up and vddl benches, but the event remains.
  The RTL view never showed it in any harvest run. The cause is not found.

Ready before the logic rail was in range
  READY followed a VDDL-good detector that tripped near 1.3 V at tt, below
  the rail's 1.45 V floor. READY now follows VOK, a copy of the regulator's
  pair that reports once VDDL exceeds its reference by about 40 mV, latched
  into READY and followed by the 2 nA delay. VOK itself can rise before the
  reference has settled (VDDL 1.36 V at tt, 3.6 V), so the delay covers the
  rest, and the rows powerup_ready_vddl_min and _max judge VDDL as READY
  rises (1.57 to 1.73 V on the 1 us ramps).

VDDL sag under load bursts at ff_hot
  With VST at 2.2 V, VDDL fell to 1.405 V at ff_hot against 1.45 V once the
  vddl bench carried the gate-level sequencer, the interface and the switch
  shifters. The clocked load comes in bursts of 3 to 7 uA lasting a few us.
  In a burst the tail boost sits at its cap, so the pass current stops
  growing and the 80 pF decoupling carries the rest. Three attempts: the
  4:1 boost into twelve cap units (section above) met 1.51 V under the old
  eight-flop load only; a boost with 32 matched cap units and l = 1 pass
  units cut the DC slope from about 100 to 10 mV per uA but gave 1.369 V,
  because the bursts exceed that cap too; a 1:4 boost with a matched cap
  put a right-half-plane pole in the loop (next note). The decoupling is
  now 160 pF, which carries the bursts: 1.476 V at ff_hot and 2.2 V, 88
  degrees of phase margin (vddl and vddl_loop benches, schematic). Two
  mismatch samples at ff_hot and 2.2 V still fell to 1.368 and 1.400 V.

Right-half-plane pole with a matched boost cap
  A 1:4 boost whose diode and copies sat on bias units in the same 1:4
  ratio brought the boost loop gain near 1, VDDL rose with load, and at the
  clocked load the loop's phase climbed about 190 degrees through
  crossover. The vddl_loop bench printed 363.7 degrees for that load and
  passed on the idle load's 89 degrees, because it added 180 to an
  unwrapped phase. The bench now withholds the figure unless both margins
  lie between 0 and 180 degrees.

VDDL bench runs stalling
  In run D the vddl bench at ss_cold 2.2 V and two mismatch samples at tt
  3.6 V had not finished after 30 minutes, where the other runs took 5 to 7
  minutes with the same 1 us step ceiling. The bench's time-out was then set
  to 5 minutes on the belief that signoff's patience tripled it, but no
  patience was set, so every run had 5 minutes while a run takes 5.0 to 5.2
  CPU minutes alone at tt 3.6 V (three runs by hand of sample 1, which gave
  the same figures each time, 1.592 and 1.723 V). Under CI's load the 3.6 V
  samples passed the time-out in run H and 4 of 5 did in the CI run of
  commit 2cf1beb, while they met the row in runs J and K. The time-out is
  now 15 minutes. The outcome changed from run to run through the machine's
  load, not through the circuit or the solver. Real stalls remain, see the
  next notes.

VDDL bench ending before READY
  At ss, 0 C and 3.6 V READY rose at 441 us, after the vddl bench's 400 us
  conversion, so no conversion was clocked. The conversion now comes at
  0.7 ms.

Power-up window opened by the ramp itself
  The first window edge was READY's first rise through 0.1 V, which came
  at 0.17 us while READY still followed the ramp, so no supply figure was
  printed. The window and the coil figure now take READY's last rise,
  which is its real edge because the run stops just past it.

Power-up runs stopped by the time-out
  The 10 ms power-up ramp at ss_cold did not finish within 30 minutes in
  CI. XSPICE had cut trtol to 1 and the deck integrated with the trapezoid
  rule. The run now sets xtrtol to 7, uses gear integration and the KLU
  solver, and stops as READY rises, which ends every figure of the bench.

Detector silent on a swing that was already there
  Released at 22 ms on a steady symmetric 2.0 V swing (tt, extracted
  detector), the detector never fired in the next 38 ms. The hold was
  preset to VR near its maximum, and a peak hold with 15 V/s of droop never
  rose 0.45 V above that again. The arming step is now counted from the last
  valley, as described in the next two notes.

Operating point of the detect bench with the piezo charged
  After the valley reference came in, the detect bench at ss_cold and five
  of twenty samples at tt found an operating point with VR near 0.9 V and
  0.8 V left across the piezo instead of across CP, so the half-wave reached
  only 1.08 V and no PEAK came. The bench released RESET at t = 0, so the
  operating point was taken with the detector armed and its valley sink
  free. Silicon holds PD_RESET high until READY, and the detect, peakdet and
  warmstart benches now start with RESET high. The operating point then
  leaves the piezo empty (0.03 V) and VR at 0 V.

Valley switch chattering with the comparator
  The first valley reference closed a switch from the hold to RS while the
  unarmed detector saw its input below the hold. The switch shorted the
  comparator's inputs, so the comparator sat at its threshold in a loop
  around itself, the solver rang on every step, and at ff_hot 2.0 V RISE
  jumped 0.86 V in one step and fired PEAK at 58 % of the maximum. Which
  run showed it depended on ngspice's compatibility mode. The switch was
  replaced by a current sink.

Valley sink starving the tracking loop
  A sink of about 8 nA (half a bias unit) on the hold for as long as the detector was unarmed loaded the
  tracking loop during the rise, and in mismatch sample 2 the charger could
  not overcome it, so the hold stayed near 0.1 V and ten of sixty
  detection_block runs gave no PEAK. The sink now acts only while the input
  is below the hold (VALLEY).

Tracking loop of the drawn detector below 45 degrees
  The track bench held the loop's schematic with an ideal supply and never
  the drawn block, so it gave 59 degrees at ff_hot while the extracted
  detector at rest gave 29 to 42 degrees over the corners and inputs (30.3
  at ff_hot, 0.8 V). The charger mirror's gate NG carried 35 pA at rest, and
  the layout put 65 fF of wiring on it (26 fF to NC) along a trunk over four
  rows, so the second pole sat at the 1.3 to 2.5 kHz crossover. Scaling
  NG's extracted capacitors showed that wiring alone would have had to fall
  below about 16 fF for 45 degrees. The tail now has two bias units and the
  charger is 1:1, so NG carries the whole droop current with the same loop
  gain and slew, and the pMOS mirrors sit in the nMOS mirror row, which
  keeps NG (35 fF extracted) and NC in one channel each. The least margin is
  55.6 degrees (ff_hot, 0.8 V), and a loop broken at the pair's gates gives
  54.0 there. Four tail units with a 2:1 charger gave 68.6 degrees for
  28 nA more idle current, and three with a 3:2 charger 60.7 degrees for
  about 17 nA more (from the branch currents, not simulated), against 9 nA
  here. The rest offset rose about 0.3 mV, and the detection ratio at
  ff_hot, 0.8 V went from 93.86 to 93.70 % without mismatch. These figures
  are single signoff sim runs of the track, idle and peakdet benches,
  extracted detector. The track bench now takes the closed loop of the
  whole extracted block with its bias and bulk selector. Its operating
  point once fell back to a transient one at tt, 0.8 V, which ended before
  the supply had settled and gave 137 degrees, so the filter is started at
  the input and no margin is printed unless the loop is at rest.

Warm start missed after the valley sink's overshoot (open)
  After the tracking-loop change, the warmstart bench at tt, 1.6 V with the
  release at a maximum missed the next maximum, where it had missed none.
  The valley sink pulled the hold 85 mV below the shifted input before the
  comparator let VALLEY fall, and RISE fell to -0.18 V at that edge, so the
  following rise never reached the 0.45 V step. The warm_start row allows
  one miss and is met. Arming that tolerates the overshoot is not built
  (signoff/pending, warmstart-arming-race).

2 Sequencer
===========

Stale synchroniser output between states
  The ZVS flag's two-flop synchroniser still read high for one cycle after
  EXTRACT had moved on to TAIL, so TAIL ended at once. A state now moves only
  while the flag itself is still set.

ZCS flag while the state register lagged
  When ZCS tripped while the state register still showed TAIL (TRANSFER had
  been entered through the ZVS flag), MPA stayed closed, because the open
  condition only looked at the TRANSFER state. The ZCS flag now acts in the
  whole transfer phase, whichever way it was entered.

Reset never reached the registers in the bench
  The sequencer bench started rst_n at 0 by declaration, which gives no
  negative edge in Icarus, so every register stayed unknown. The bench now
  drives rst_n from unknown to 0 at time 0.

All coil switches open for one cycle on an early ZCS
  When TRANSFER was entered through the ZVS flag and ZCS tripped on its
  arming edge while the state register still showed EXTRACT or TAIL, MNX1
  followed MPA and opened with it, so no switch carried the coil current for
  one cycle. The bench's reference model found it (3 failures in the
  directed case, 46 with random ZCS timing). MNX1 now follows the whole
  transfer phase.

Stimulus on the clock edge in the sequencer bench
  Random inputs could change in the same time step as a clock edge, so the
  outcome depended on Icarus's event order. The clock edges now sit half a
  nanosecond off the stimulus grid.

Kit-cell flops flipping with no clock edge in the idle bench
  In run F the idle bench read 3607 nA at tt 2.7 V. About 0.2 ms after
  READY, with the clock stopped, four of the sequencer's flops went from 0
  to VDDL and two to 0.81 V within one 2 ns time step that followed a 20 us
  step, and the half-switched cells drew 3.6 uA from VDDL. The same deck
  flips or not with the step limit and the netlist (98.7 nA at tt 2.2 V with
  a 20 us step, 2319 nA with 1 us), so a Newton solution jumping between the
  states of the bistable latches is suspected. A kit-cell node holds about
  3 fC, under the default charge floor of the truncation check (10 fC), so
  no flop limited the step. With the floor cut to 0.01 fC (chgtol) the run
  F deck gives 102.2 nA at tt 2.7 V and 158.4 nA at ff_hot 3.6 V, and the
  idle bench now carries that floor. At tt 2.2 V the core still left rest
  (2264 nA, on the netlist before the last sequencer change), which stays
  open. The flags zvs_end and zcs_end have an asynchronous set and no reset,
  and an attempt to give them an asynchronous reset as well was refused by
  the synthesis front end ("multiple asynchronous loads unsupported").


Kit-cell flops set by the solver as READY rises
  In the power-up bench at tt 3.6 V on a 1 us ramp, READY rose in one 42 ns
  step, and in the next 13 ns step all 28 reset flops of the kit-cell
  sequencer went from 0 to 1 together with the clock parked and their
  masters holding 0. No device could raise the slave nodes, and one flop
  alone does not flip, so the solver accepted a wrong latch state: the
  truncation check's charge floor (10 fC) lies above a kit-cell node's 2 to
  3 fC. The state 111 (SETTLE) raised BUSY and CLKREQ and an empty
  conversion drew mA. With the floor at 0.1 fC two flops flipped, and at
  0.01 fC none. The power-up bench runs at 0.01 fC.

Kit-cell sequencer through a clocked conversion
  The kit-cell sequencer does not follow its RTL through a clocked
  conversion in ngspice at any affordable setting: at the default floor a
  state bit rises to 1.13 V at the first step after a clock edge with the
  clock low, and at 1e-16 or below the step collapses or an 80 us deck runs
  past 20 CPU minutes. An Icarus run of the synthesised netlist with the
  kit's Verilog models agrees with the RTL on every cycle. The vddl bench
  therefore keeps the RTL through d_cosim, with the kit cells as load. Open.

d_cosim time error and stall in the vddl bench (open)
  At tt 3.6 V sample 1 the vddl bench prints "XSPICE time is behind vtime"
  from the RTL sequencer, at 462.6 us in three runs by hand, and then goes
  on and gives its figures. Runs that do stall hold the step near its floor
  of 1e-17 s at the ZVS edge (720.0 us): ss_cold 2.2 V with the netlist of
  the next note crept from 720.020 to 720.023 us in a minute. Moving d_cosim
  last and raising its delay to 10 ns mended ss_cold 2.2 V but stopped tt
  2.2 V sample 1 with a time step too small at the ZCS edge, so both were
  reverted. A netlist with the end flags preset (next note) and d_cosim
  stalled at ss_cold 2.2 V past the 15 minute time-out, and tt 2.2 V sample
  5 was stopped after 12 minutes. With the RTL replaced by the same
  synthesised netlist as XSPICE gates in ngspice's own event queue (a
  generator from the kit's Liberty functions), 5 of 16 runs stalled with 1
  ns bridges and 3 of 16 with 10 ns bridges, at the ZVS edge or a clock edge
  after it, and ff_hot 3.6 V fell to 1.458 V for 1 us after ZVS. During the
  stall the kit-cell copy's set gate of the ZVS flag moved with the bridges,
  so the copy, which does not follow the RTL across edges (note above), is
  the suspect. The trapezoid rule in place of gear on the same two netlists
  (preset flags; d_cosim or the XSPICE gates with 10 ns bridges) left
  ss_cold 3.6 V past 11 minutes with d_cosim, and moved the rail's minimum
  at ff_hot 2.2 V to 1.492 V (d_cosim) and 1.327 V at 700.011 us (XSPICE
  gates), where gear gives 1.548 V (d_cosim) and 1.551 V (XSPICE gates, 1 ns
  bridges), so the bench's minimum depends on the integration method as
  well; it was not examined further. The generator (a d_lut for each output
  function and a d_dff for each flip-flop of the Liberty, with its tests),
  the preset and the bench change were not landed. Open.

End flags of the sequencer left between states at power-up (open)
  In mismatch sample 1 at tt 2.2 V the vddl bench found no conversion
  because READY never rose. The rail's load grew with VDDL to 1.5 uA, where
  sample 2 drew 11 to 13 nA; the regulator carried it only with VDDL 8 mV
  under VREF (1.512 against 1.520 V), so VOK fell at 280 us, before the
  READY delay had run out, and the delay restarted with nothing to hold it.
  The load was the kit-cell copy of the two end flags, ZVS_END and ZCS_END:
  their flip-flops (dfstp) have no reset, so with the clock stopped their
  internal nodes sat at 0.6 to 0.9 V, a balance that implicit integration
  over 1 us steps holds and that silicon would leave within nanoseconds.
  Both flags are read only in their own states and cleared by the first
  clock edge outside them, so the undefined state does not reach an output.
  Clearing or presetting both flags while RST_N is low gave 1.555 to 1.568 V
  for sample 1 in three runs. A clear needs two asynchronous controls, which
  Yosys's slang front end does not read, or an asynchronous load, which the
  stock flow does not map; a preset is one asynchronous set, which the kit
  and the stock flow map (sequencer bench 0 failures, flow routed with no
  violation). The preset netlist stalled other vddl runs (note above), so it
  is not landed. The idle bench's runs that stopped with the rail low may
  share the cause; they were not run again. Open.

Detector hold-off crowbar at 3.6 V
  At ff_hot 3.6 V, 0.42 ms into the power-up run, the hold-off timer's slow
  node TIMERB crosses the threshold of the HOLDN NOR gate and draws 30 to
  40 uA for about 1 us, which fails the 20 uA bound on the storage current
  after the ramp. It needs a Schmitt trigger there, a change to the drawn
  detector. Open.

3 Sequencer flow
================

Sources looked for under the flow's platform folder
  The flow's config.mk resolved the project root with a deferred
  assignment, which ORFS evaluated from its own folder. An immediate
  assignment fixed it.

Detailed routing slow at 35 % utilisation
  The detailed router spent 90 s clearing its last four violations. At a
  core utilisation of 30 % it settles in about 30 s.

4 Behavioural model
===================

Rest deck ran without its sequencer
  ngspice lowercases the sim_args of d_cosim, and a $ROOT inside an
  included file was never substituted, so the model bench's rest deck ran
  with no sequencer. The only sign was an "Unable to open input file" line,
  which is not an error line, so the run passed (101.65 nA against 101.87 nA
  with the sequencer). The bench now inlines the includes, links the RTL
  image into its run folder under a lowercase name, and fails on that line.

Conversion decks started before the boost capacitors had refilled
  EXTRACT at 30 us came before the boost capacitor of S had refilled, so the
  measured S resistance and control charge were off by half or more. The
  conversion now starts at 60 us.

Load of the rectified node left out
  The first model left out the load on VR (170 to 350 nA once VR passes
  VST), so its peaks came out about 20 mV high. The detector deck now
  measures a load table.

Second conversion after OV
  The first model allowed a PEAK on a second rise that stayed below the
  rectifier's level. The piezo must now pass that level again.

DC sweeps slow under the compatibility mode of the sign-off
  With ngbehavior=hsa a DC sweep needed gmin stepping at most points, so a
  500-point sweep of a comparator took 19.6 s against 0.35 s without it.
  The noise decks find the trip by bisection with op.

Noise analysis ended with no error line
  With the input held through a very large inductor, .noise exited with
  status 1 and printed no error, and the held node resonated at 0.07 Hz,
  which inflated the detector noise to 3.6 mV. The hold is now quiet at the
  decision point and its noise comes from the tracking run, and the bench
  checks the exit status and every table.

Negative device noise at 2.7 V
  The kit's fully-on 5 V nMOS read negative thermal noise in two inverters
  outside the comparators' signal paths, which failed every 2.7 V run. The
  check now fails only when negative noise exceeds 1e-3 of the output noise,
  and names the devices otherwise (3e-8 to 2e-7 here).

Comparator operating point on the tripped branch
  A plain op near the trip settled on the tripped state of the hysteretic
  comparator. A nodeset now points it at the untripped branch, and the deck
  checks the comparator's output before it writes its tables.
