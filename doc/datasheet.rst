=====================================================
vibra-invert: nano-power SECE interface with RCI
=====================================================

1 Description
=============

vibra-invert connects a piezoelectric transducer to the storage node of a
battery-less sensor node. It performs synchronous electrical charge
extraction (SECE): at each maximum of the rectified piezo voltage the charge
on the piezo is moved through one external coil into storage, so the
transfer does not depend on the storage voltage. With residual charge
inversion (RCI) on, the charge that the rectifier leaves on the piezo after
the half-wave is rung back through the same coil with the opposite sign. The
next half-wave then starts from a higher voltage, which lets weak vibrations
charge the storage node. The core runs from its storage node and idles at
111.6 nA at 2.7 V and tt (idle bench, run H), against the limit of 250 nA.

The core is SKY130 (sky130A), with every device that sees the piezo, the
coil or the storage node a 5 V g5v0d10v5 transistor. The extraction
sequencer is synthesisable SystemVerilog on the kit's high-density cells,
clocked by the host only while a peak is converted.

Features:

- SECE with RCI, one external coil, no storage-voltage matching
- idle current 112 nA at 2.7 V, tt (idle bench, run H)
- efficiency 74.7 % at 2.0 V amplitude with RCI off, tt (run H)
- RCI raises the output power at 1.0 V amplitude 2.3 to 2.4 times (model,
  run H)
- host clock of 1 MHz requested only during a conversion (CLKREQ)
- inversion length set by seven strap pins (INV_LEN)
- over-voltage start keeps the piezo below 5.0 V with RCI on
- drawn peak detector with common-centroid pairs, extracted in every bench
  that holds it

2 Block diagram and pins
========================

The blocks and their connections are shown below. The coil, the piezo, the
storage capacitor and the host clock are outside the core.

::

      piezo                               coil (outside the core)
     P1 ----+---------------------+------ LX1 ~~~~~~~~~~~~~~~~ LX2
     P2 --+-|---------------------|-+      |                    |
       +--v-v-------+  VR   +-----v-v------v--------------------v----+
       | vibra_nvc  |------>|            vibra_switches              |
       | NVC, OV,   |   |   | S, MNX1, MNX2, MPA, bootstrapped       |
       | POL        |   |   | direct pairs, drivers                  |
       +------------+   |   +-------------------^--------------------+
       +----------------v--+   +-----------+    |    +-----------------+
       |  vibra_peakdet    |   | vibra_zvs |    +----|  sequencer      |
       |  filter, OTA,     |   | vibra_zcs |         |  (VDDL, 1 MHz)  |
       |  hold, comparator |   +-----+-----+         +--------^--------+
       +---------+---------+         | ZVS, ZCS               |
                 | PEAK              v                        |
       +---------------------------------------------------+  |
       |  vibra_iface: level shifters, READY               |--+
       +---------------------------------------------------+
       vibra_bias (16 nA)   vibra_vddl (VDDL 1.6 V)   vibra_bulksel (VHI)

The pins of the core (``cells/vibra_core.spice``) are listed below.

=============== ====== ============================================================
pin             dir    function
=============== ====== ============================================================
P1, P2          analog piezo terminals
LX1, LX2        analog coil terminals
VST             supply storage node, 2.2 to 3.6 V, supply of the core
VSS             supply ground
CLK             in     host clock, 1 MHz, VST level, needed only while CLKREQ is high
CLKREQ          out    clock request, VST level
BUSY            out    conversion in progress, VST level
RCI_EN          in     strap, high enables residual charge inversion
INV_LEN0 ... 6  in     strap, inversion length in clock cycles (section 7.2)
=============== ====== ============================================================

3 Operating conditions
======================

The figures of section 4 hold under the conditions below.

=============================== ================================ =========
parameter                       range                            unit
=============================== ================================ =========
storage voltage VST             2.2 to 3.6                       V
temperature                     0 to 70                          C
piezo capacitance CP            47 (bench model)                 nF
piezo open-circuit amplitude    0.8 to 2.0, RCI on or off        V
largest amplitude with RCI off  2.4                              V
piezo voltage                   below 5.0, inversion included    V
coil                            10 mH, Q of 20 at most           ..
host clock                      1 MHz, within 2 us of CLKREQ     ..
storage capacitance             22 (benches)                     uF
=============================== ================================ =========

The corners are tt (2.7 V, 27 C), ss_cold (ss, 2.2 V, 0 C, resistors and
capacitors high) and ff_hot (ff, 3.6 V, 70 C, low). A row with storage
conditions sets VST itself. Mismatch runs use fixed seeds at tt.

4 Electrical characteristics
============================

Each row of the sign-off is listed below with its limit, its worst figure at
each corner and its range over the mismatch samples at tt. The view says
whether the figure comes from the behavioural model, from schematics, or
from the extracted layout of the peak detector with the other blocks as
schematics. In the view column, schematic means that the analog blocks
come from their schematics while the drawn peak detector is extracted in
every bench that holds it, extracted means a figure that comes wholly from
the drawn detector (its tracking loop, fed by the bias and bulk selector
schematics), and layout means the detector alone from its extracted layout.
RTL and routed are the sequencer's bench and its flow.
Rows marked stretch gate nothing. The table is generated by
``scripts/datasheet_table.py`` (``make datasheet``) from the run named in its
title, a clean-clone ``.ci/run`` of 2026-12-23 (run K, whose figures equal
run H's but for the logic-rail mismatch rows), and a row that is missed
stands in section 10 with its reason. The model's efficiency at tt (74.85 %)
lies 0.20 points from the transistors' (74.65 %), against the goal of 3.

.. include:: datasheet_rows.rst

Offsets are untrimmed. ngspice's devices are silent in transient and it has
no periodic noise analysis, so comparator noise is an estimate from
``.noise`` (section 8).

5 Typical curves
================

The curves of the behavioural model against amplitude at each corner are
shown below, with the transistor figures of the harvest runs marked on the
same axes. They are drawn by ``scripts/plot_model.py`` (``make model-plots``).

.. image:: plots/model_tt.png
.. image:: plots/model_ss_cold.png
.. image:: plots/model_ff_hot.png

The model follows each half-wave through detection, extraction, transfer
and inversion with parameters that its bench measures on the blocks at the
same corner (doc/model.rst). At 2.0 V with RCI off it gives 74.85 % at tt
against 74.65 % from the transistors (model bench and harvest bench, run H).
Above about 1.7 V with RCI on, OV conversions cap the peak, so the RCI gain
falls towards 1 at the largest amplitudes.

One conversion of the harvest bench at tt is shown below (2.0 V, RCI off,
and 1.0 V, RCI on), drawn by ``scripts/plot_harvest.py`` (``make plots``)
from the harvest runs of run H.

.. image:: plots/harvest_rci_off.png
.. image:: plots/harvest_rci_on.png

The idle current of the whole core (idle bench, schematic with the
extracted detector, sequencer as kit cells) is listed below against storage
voltage at each corner's process and temperature.

======== ========= ========= =========
corner   VST 2.2 V VST 2.7 V VST 3.6 V
======== ========= ========= =========
tt       107.5 nA  111.6 nA  119.2 nA
ss_cold  89.3 nA   92.9 nA   ..
ff_hot   153.3 nA  159.5 nA  171.6 nA
======== ========= ========= =========

These come from single ``signoff sim`` runs of the idle bench made after
the tracking-loop change (2026-12-23); tt 2.7 V is the row's figure in run
H. At ff_hot 2.7 V the bench as written left the logic rail at 1.37 V with
READY low and read 6260 nA, and the table gives the same deck with its
largest time step at 19 us in place of 20 us. The ss_cold 3.6 V run was
stopped after 21 CPU minutes with no figure. Both stand in
``signoff/pending`` (idle-bench-state). The figures lie between 89 and
172 nA, against 104 nA in the plan's budget. The tracking-loop change added
9.4 nA at tt 2.7 V.

6 Sequencer
===========

The sequencer starts a conversion on PEAK, or with RCI on also on OV, and
raises CLKREQ at once. Its states are listed below with the switches that
are closed in each. Bounds are in clock cycles.

=========== ================================= ============================== =======
state       switches on                       ends on                        bound
=========== ================================= ============================== =======
PARK        MNX1, MNX2                        PEAK, or OV with RCI on        none
WAKE        MNX2                              fixed                          3
EXTRACT     S, MNX2                           ZVS (the rectifier has         64
                                              stopped)
TAIL        direct pair of the polarity, MNX2 second ZVS                     64
TRANSFER    MNX1, MPA                         ZCS, which opens MPA at once   64
FREEWHEEL   MNX1, MNX2                        fixed                          4
INVERT      direct pair of the polarity       INV_LEN cycles, with one open  INV_LEN
                                              cycle on each side             + 2
SETTLE      MNX1, MNX2, detector in reset     fixed                          16
=========== ================================= ============================== =======

TAIL runs with RCI off or after a start on OV, and INVERT runs with RCI on
after a start on PEAK. Every state that ends with current in the coil
passes through FREEWHEEL or PARK, and every bound ends in FREEWHEEL.
Break-before-make holds between S and MNX1 and between MNX2 and MPA. The
detector is ignored from WAKE to the end of SETTLE.

The sequencer is routed by the kit's stock OpenROAD flow (``flow/run.sh``)
at 1 MHz, timed at ss_100C_1v40 and ff_n40C_1v95 with a 5 % derate.

The routed sequencer is listed below (flow bench, run H). Its slack and
routing rows are in section 4.

=============================== ===========
figure                          value
=============================== ===========
cells, fill excluded            306
of which flip-flops             30
cell area                       2,272 um^2
core area                       6,061 um^2
die area                        7,769 um^2
utilisation                     37.5 %
=============================== ===========

7 Application notes
===================

7.1 Piezo and coil
------------------

The coil sets the extraction's loss. Its series resistance costs about
pi/(2Q) of the piezo energy during extraction and 2Rt/(3L) during transfer,
so a Q of 20 at the ringing frequency of the piezo capacitance and the coil
(7.34 kHz for 47 nF and 10 mH) gives about 13 % of loss. A larger L lowers
the coil's peak current and the switches' conduction loss, and lengthens the
conversion and the clock time. The coil's own capacitance (30 pF in the
benches) rings against the switches after each conversion. PARK holds both
coil ends at VSS between conversions.

The piezo capacitance sets the energy per half-wave, (1/2) CP (2 VP0)^2
with RCI off. With RCI on the highest peak is 2 VP0 plus k times the
residual, and the over-voltage knee (4.0 to 4.9 V) starts the conversion
early so the piezo stays below 5.0 V.

7.2 Inversion length
--------------------

INVERT closes the direct pair for half a period of the piezo capacitance and
the coil, when the coil current has fallen back to zero and the piezo
voltage has changed sign. Set INV_LEN to that half period in clock cycles:

    INV_LEN = round(pi * sqrt(L * CP) * f_clk)

For 10 mH, 47 nF and 1 MHz this is 68. An error of a few cycles costs
little, because the current is near zero around the half period. INV_LEN
must stay below 128.

7.3 Storage and clock
---------------------

The host clock must start within 2 us of CLKREQ rising (WAKE is three
cycles) and may stop once CLKREQ falls. The storage node must hold VST above
2.2 V through a conversion, when up to 9 mA flow into it.

8 Losses
========

The losses of one half-wave at tt are listed below as shares of the energy
on the piezo at its peak. They come from the behavioural model with the
parameters that its bench measured at tt (model bench, 2026-12-23), and the
model agrees with the transistors within 0.4 points at 2.0 V (section 5).

=========================================== ============== =============
loss                                        2.0 V, RCI off 1.0 V, RCI on
                                            VST 2.7 V      VST 2.2 V
=========================================== ============== =============
detector drop before EXTRACT                4.5 %          5.4 %
EXTRACT (piezo, coil, NVC, S, MNX2)         8.1 %          7.6 %
TAIL (piezo, coil, direct pair)             6.5 %          ..
TRANSFER (coil, MNX1, MPA)                  4.5 %          3.7 %
ZCS early trip through the body diode       0.1 %          0.1 %
INVERT (coil, piezo, direct pair)           ..             5.8 %
control charge                              0.6 %          0.5 %
idle current                                0.8 %          0.9 %
residual kept on the piezo by the inversion ..             14.0 %
delivered to storage                        74.8 %         61.9 %
=========================================== ============== =============

With RCI on, the 14.0 % kept on the piezo is not lost. It raises the next
peak to 2.98 V (209 nJ), against 2 VP0 = 2.0 V with RCI off, which is where
the RCI gain comes from.

Comparator noise is an estimate from ``.noise``, because ngspice has no
periodic noise analysis and its devices are silent in transient. The
detector's threshold noise is 157 to 210 uV rms and the ZCS comparator's
5.7 to 9.6 uV rms over the corners (model bench, 2026-12-23, schematic).
Their effect on the efficiency is under 0.01 points (doc/model.rst,
section 4).

9 Layout
========

The peak detector is drawn by ``layout/vibra_peakdet.py`` (``make layout``)
from the kit's Magic device generators, with common-centroid input pairs for
the tracking amplifier and the comparator, matched mirrors with dummies,
the hold and filter capacitors, and guard rings round the nA nodes. It is
266.7 x 347.9 um (92,781 um^2), passes DRC and LVS (signoff/peakdet.toml),
and its extracted netlist (capacitance only) stands in every bench that
holds it. The other analog blocks are not drawn yet.

.. image:: plots/peakdet_layout.png

10 Not yet signed off
=====================

The rows below were missed in run K and stand in ``signoff/pending`` with
their reasons. None has yet had three recorded attempts, so none is
declared out of reach.

============================ ===================================================
row                          state in run K
============================ ===================================================
powerup_supply_current       5 of 12 cases over 20 uA after the ramp, 1937 uA
                             at ff_hot 3.6 V on a 1 us ramp; the hold-off
                             timer of the detector crowbars at 3.6 V
vddl_range_min_mismatch      sample 1 at tt 2.2 V gave no figure (no conversion
                             was found); samples 2 to 5 gave 1.516 to 1.557 V
warm_start_low               on a steady symmetric swing of 0.8 V the rectifier
                             barely conducts and no PEAK comes; a start
                             conversion or a watchdog is not built
============================ ===================================================

The logic-rail bench's runs that gave no figure in run H and in run L had
passed a time-out of 5 minutes, shorter than the 5.0 to 5.2 CPU minutes of a
run; with 15 minutes every run of the bench finished (run V). The miss of
sample 1 at 2.2 V repeats: the kit-cell flip-flops of the sequencer's two end
flags, which have no reset, sit between states while the clock is stopped,
draw 1.5 uA from VDDL, and hold READY low.

The power-up and logic-rail misses and the idle bench's outcome away from
the row share one suspect, the kit-cell sequencer's flops changing state in
the simulation with no clock edge, because their nodes hold less charge than
the truncation check's default floor. The idle and power-up benches run with
a lower floor. The vddl bench cannot, because its clocked kit cells then
collapse the time step. The other open items are listed in
``signoff/pending``: the CPU time of the harvest bench (over its budget of 4
minutes), the spread of the OV knee, the ring of LX2 below VSS after ZCS, a
piezo that vibrates while VST ramps, the crossings of the logic rail, the
margin of the drawn detector, and the warm-start arming after a valley (one
maximum missed at tt, 1.6 V, which the warm_start row allows). The analog
blocks other than the peak detector are not drawn.
