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
charge the storage node. The core runs from its storage node, and its idle
current is budgeted at 104 nA against the limit of 250 nA.

The core is SKY130 (sky130A), with every device that sees the piezo, the
coil or the storage node a 5 V g5v0d10v5 transistor. The extraction
sequencer is synthesisable SystemVerilog on the kit's high-density cells,
clocked by the host only while a peak is converted.

Features:

- SECE with RCI, one external coil, no storage-voltage matching
- idle current 102 nA at 2.7 V, tt (idle bench, section 5)
- efficiency 74.6 % at 2.0 V amplitude with RCI off, tt (run F)
- RCI raises the output power at 1.0 V amplitude 2.3 to 2.4 times (model,
  run F)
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
every bench that holds it, and layout means the detector alone from its
extracted layout. RTL and routed are the sequencer's bench and its flow.
Rows marked stretch gate nothing. The table is generated by
``scripts/datasheet_table.py`` (``make datasheet``) from the run named in its
title, a clean-clone ``.ci/run`` of 2026-12-22, and a row that is missed
stands in section 10 with its reason. The model's efficiency at tt (75.00 %)
lies 0.36 points from the transistors' (74.64 %), against the goal of 3.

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
same corner (doc/model.rst). At 2.0 V with RCI off it gives 75.0 % at tt
against 74.6 % from the transistors (model bench and harvest bench, run D).
Above about 1.7 V with RCI on, OV conversions cap the peak, so the RCI gain
falls towards 1 at the largest amplitudes.

One conversion of the harvest bench at tt is shown below (2.0 V, RCI off,
and 1.0 V, RCI on), drawn by ``scripts/plot_harvest.py`` (``make plots``)
from the harvest runs of run F.

.. image:: plots/harvest_rci_off.png
.. image:: plots/harvest_rci_on.png

The idle current of the whole core (idle bench, schematic, sequencer as kit
cells) is listed below against storage voltage at each corner's process and
temperature.

======== ========= ========= =========
corner   VST 2.2 V VST 2.7 V VST 3.6 V
======== ========= ========= =========
tt       2319 nA   102.2 nA  108.7 nA
ss_cold  82.2 nA   85.2 nA   91.0 nA
ff_hot   141.8 nA  147.5 nA  158.3 nA
======== ========= ========= =========

These come from the idle bench run by hand with its time step held to 1 us
(2026-12-22, schematic). At tt 2.2 V the kit-cell sequencer left its rest
state, which is open (section 10). The locked row at tt 2.7 V read 3607 nA in
run F, where flops left their states within one time step because a kit-cell
node holds less charge than the default floor of ngspice's truncation
check. With the floor cut to 0.01 fC, as the idle bench now runs, the same
deck gives 102.2 nA (single run on the run F clone). The other figures lie
between 82 and 158 nA, against 104 nA in the plan's budget.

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

The routed sequencer is listed below (flow bench, ``signoff sim`` of
2026-12-22). Its slack and routing rows are in section 4.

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
parameters that its bench measured at tt (model bench, 2026-12-22), and the
model agrees with the transistors within 0.4 points at 2.0 V (section 5).

=========================================== ============== =============
loss                                        2.0 V, RCI off 1.0 V, RCI on
                                            VST 2.7 V      VST 2.2 V
=========================================== ============== =============
detector drop before EXTRACT                4.3 %          5.3 %
EXTRACT (piezo, coil, NVC, S, MNX2)         8.2 %          7.6 %
TAIL (piezo, coil, direct pair)             6.5 %          ..
TRANSFER (coil, MNX1, MPA)                  4.6 %          3.7 %
ZCS early trip through the body diode       0.1 %          0.1 %
INVERT (coil, piezo, direct pair)           ..             5.8 %
control charge                              0.6 %          0.5 %
idle current                                0.7 %          0.9 %
residual kept on the piezo by the inversion ..             14.0 %
delivered to storage                        75.0 %         62.1 %
=========================================== ============== =============

With RCI on, the 14.0 % kept on the piezo is not lost. It raises the next
peak to 2.98 V (209 nJ), against 2 VP0 = 2.0 V with RCI off, which is where
the RCI gain comes from.

Comparator noise is an estimate from ``.noise``, because ngspice has no
periodic noise analysis and its devices are silent in transient. The
detector's threshold noise is 168 to 227 uV rms and the ZCS comparator's
5.7 to 9.6 uV rms over the corners (model bench, 2026-12-22, schematic).
Their effect on the efficiency is under 0.01 points (doc/model.rst,
section 4).

9 Layout
========

The peak detector is drawn by ``layout/vibra_peakdet.py`` (``make layout``)
from the kit's Magic device generators, with common-centroid input pairs for
the tracking amplifier and the comparator, matched mirrors with dummies,
the hold and filter capacitors, and guard rings round the nA nodes. It is
268.7 x 348.3 um (93,590 um^2), passes DRC and LVS (signoff/peakdet.toml),
and its extracted netlist (capacitance only) stands in every bench that
holds it. The other analog blocks are not drawn yet.

.. image:: plots/peakdet_layout.png

10 Not yet signed off
=====================

The rows below were missed in run F. All but the idle row and the power-up
coil current, whose benches were mended after the run, stand in ``signoff/pending`` with their reasons. None
has yet had three recorded attempts, so none is declared out of reach.

============================ ===================================================
row                          state in run F
============================ ===================================================
idle_current                 3607 nA at tt 2.7 V at the default charge
                             floor; 102.2 nA with the idle bench's floor of
                             0.01 fC (single run), 2319 nA at tt 2.2 V open
powerup_supply_current       4 of 12 cases over 20 uA after the ramp; the
                             hold-off timer of the detector crowbars at 3.6 V
                             (the coil current is met once the power-up bench
                             runs at the lower charge floor)
vddl_range_min, _max and     the vddl bench gave no figure: READY had not risen
their mismatch rows          by the conversion, or the run passed its time-out
warm_start_low               on a steady symmetric swing of 0.8 V the rectifier
                             barely conducts and no PEAK comes; a start
                             conversion or a watchdog is not built
============================ ===================================================

The power-up, logic-rail and idle misses share one suspect, the kit-cell
sequencer's flops changing state in the simulation with no clock edge,
because their nodes hold less charge than the truncation check's default
floor. The idle and power-up benches run with a lower floor. The vddl bench
cannot, because its clocked kit cells then collapse the time step. The
other open items are listed in ``signoff/pending``: the CPU time of the
harvest bench (over its budget of 4 minutes), the spread of the OV knee, the
ring of LX2 below VSS after ZCS, a piezo that vibrates while VST ramps, the
crossings of the logic rail, and the margin of the drawn detector. The
analog blocks other than the peak detector are not drawn.
