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
  common-gate comparator. VHI itself still sags, which is listed as open.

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

Metastable polarity latch
  The NAND latch that first formed POL settled metastable at the operating
  point and drew 7 to 25 uA in idle. POL is now a single-ended sense with an
  inverter.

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
