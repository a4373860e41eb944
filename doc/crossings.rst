=====================================
vibra-invert corner crossings
=====================================

1 Crossings
===========

The sign-off corners pair slow transistors with cold, the low supply and
high passives (ss_cold), and fast transistors with hot, the high supply and
low passives (ff_hot). The operating range (VST 2.2 to 3.6 V, 0 to 70 C)
also allows the other pairings, so the shortest bench of each analog block
is run once more at the crossings listed below. They are defined in
``crossings/crossings.toml``, which CI does not run.

============= ======= ====== ====== ========= =========================================
corner        process VST    temp   res, cap  reason
============= ======= ====== ====== ========= =========================================
ss_cold_hv    ss      3.6 V  0 C    high      slow and cold at the high supply
ff_hot_lv     ff      2.2 V  70 C   low       fast and hot at the low supply
ss_cold_rlow  ss      2.2 V  0 C    low       passives against slow transistors
ff_hot_rhigh  ff      3.6 V  70 C   high      passives against fast transistors
ss_hot        ss      2.2 V  70 C   high      highest switch on-resistance
ff_cold       ff      3.6 V  0 C    low       lowest switch on-resistance, which sets
                                              the current left by the ZCS threshold
============= ======= ====== ====== ========= =========================================

The res and cap corners move together, as the PDK sets them. A row that
names its own supply (bias start-up, inversion, logic rail and its loop)
runs each crossing at that supply. For those benches ss_cold_hv and
ff_hot_lv therefore repeat the sign-off corners ss_cold and ff_hot. Their
figures are kept in the results, because they ran on the same netlists as
the crossings.

2 Benches and rows
==================

Each block is judged by its shortest bench and by the rows that signoff
applies to it, with the same figures, bars and conditions. Crossings are
nominal runs, so the comparator trip and the rest offset, which sign-off
judges by their 3 sigma over mismatch, are held to the same bar here as
nominal figures. The idle current is stated by the specification at 2.7 V,
27 C and the typical corner only. At the crossings its 250 nA bar bounds
the rest state of the whole core, and a core that leaves rest prints no
figure.

The benches are listed below. The whole-converter harvest bench is not a
block bench and is left out.

============= ================================== ===========================
block         bench                              rows
============= ================================== ===========================
vibra_bias    startup                            bias_startup,
                                                 bias_startup_ceiling
vibra_peakdet track, comptrip, release           tracking_phase_margin,
                                                 comparator_trip,
                                                 release_quiet_corners,
                                                 release_rest_offset
switches      inversion                          inversion_ratio,
                                                 inversion_current
vibra_vddl    vddl, vddl_loop                    vddl_range_min,
                                                 vddl_range_max,
                                                 vddl_phase_margin
vibra_bulksel vhi                                vhi_margin_slow, vhi_margin,
                                                 vhi_selector_idle
vibra_nvc     ovknee                             ov_knee_low, ov_knee_high
vibra_zcs     zcs_turnoff                        zcs_turnoff_current,
                                                 zcs_tail_energy
core          idle                               idle_current
============= ================================== ===========================

``make crossings`` runs every bench at every crossing, two simulations at a
time, and leaves the table in ``build/crossings/spec/table.md``
(``CROSSINGS_OUT`` moves it).

3 Results
=========

The figures below come from one run of ``make crossings`` on the schematic
(every block as transistors, the sequencer as RTL in d_cosim in the vddl
bench and as kit cells in the idle bench). It ran on commit 8c30772 with
uncommitted changes in the working tree: vibra_core, vibra_iface,
vibra_peakdet, vibra_switches and vibra_vddl, the powerup and vddl benches,
and the new vddl_loop bench. It took 56 minutes of wall time and 108 CPU
minutes on a shared machine, of which 30 minutes were one vddl run that
was stopped at its time-out. Where a row has several conditions, the
worst over them is given. The vddl rows give VST = 2.2 V first and 3.6 V
second.

=========================== ========= ========== ========= ============ ============ ======== ======== =========
row                         bar       ss_cold_hv ff_hot_lv ss_cold_rlow ff_hot_rhigh ss_hot   ff_cold  status
=========================== ========= ========== ========= ============ ============ ======== ======== =========
bias_startup (nA)           >= 8      12.97      19.56     16.81        14.78        15.54    16.28    met
bias_startup_ceiling (nA)   <= 32     15.48      21.87     19.37        17.39        17.37    19.15    met
tracking_phase_margin (deg) >= 45     61.7       63.0      60.2         65.1         67.0     57.1     met
comparator_trip (mV)        >= 5      13.69      14.68     13.57        14.77        15.24    13.67    met
release_quiet_corners       <= 0      0          0         0            0            0        0        met
release_rest_offset (mV)    >= -5     8.93       11.75     9.19         11.32        11.45    9.12     met
inversion_ratio             >= 0.8    0.841      0.835     0.839        0.836        0.828    0.846    met
inversion_current (mA)      >= 2.8    2.992      2.982     2.989        2.985        2.971    3.001    met
vddl_range_min (V)          >= 1.45   1.567,     1.405,    1.577,       1.197,       1.582,   1.531,   missed
                                      none       1.519     1.616        none         1.667    1.434
vddl_range_max (V)          <= 1.8    1.647,     1.652,    1.703,       1.597,       1.706,   1.599,   no figure
                                      none       1.715     1.761        none         1.766    1.663
vddl_phase_margin (deg)     >= 45     84.9       84.8      83.9         none, 85.7   85.5     84.0     no figure
vhi_margin_slow (mV)        >= -25    -33.7      -21.3     -11.2        -12.6        -18.8    -36.3    missed
vhi_margin (mV)             >= -150   -72.6      -59.2     -100.9       -73.8        -75.1    -90.2    met
vhi_selector_idle (nA)      <= 5      0.080      0.281     0.067        0.436        0.105    0.344    met
ov_knee_low (V)             >= 4.0    4.779      4.219     4.865        4.116        4.480    4.503    met
ov_knee_high (V)            <= 4.9    4.779      4.219     4.865        4.116        4.480    4.503    met
zcs_turnoff_current (mA)    >= 0      1.644      1.342     1.162        1.789        1.095    1.939    met
zcs_tail_energy (nJ)        <= 7.5    10.92      6.14      5.28         11.80        4.74     13.44    missed
idle_current (nA)           <= 250    90.2       139.8     110.8        126.4        106.8    116.0    met
=========================== ========= ========== ========= ============ ============ ======== ======== =========

The bias, the peak detector, the direct switches, the OV sense and the core
at rest hold every row at every crossing. The OV knee comes within 35 mV of
its upper bar at ss_cold_rlow, because low resistors raise the bias current
that sets the knee's sink.

4 Misses
========

The misses and the runs that gave no figure are listed below with their
causes. None is mended, because the cells at fault were being changed at
the time of the run. Each stands as an open item of the project.

Logic rail at ff and 70 C
  VDDL fell to 1.197 V at ff_hot_rhigh and 1.405 V at ff_hot_lv (the
  sign-off ff_hot corner at 2.2 V) under the clocked load, against 1.45 V.
  The reference of vibra_vddl falls with fast transistors, heat and high
  resistors. An operating point of the vddl_loop deck gave VREF = 1.460 V
  at ff_hot_rhigh and 2.2 V, 1.506 V at ff_hot_lv and 1.580 V at ss_hot,
  and VDDL fell from 1.597 V at 100 nA of load to 1.467 V at 2 uA at
  ff_hot_rhigh. The sequencer's clocked load is largest at ff and 70 C
  (1.07 uA average over a conversion), so the rail has no headroom left
  for its peaks. The same deck printed no phase margin at ff_hot_rhigh and
  2.2 V, because its guard withholds the figure unless the rail regulates
  within its range at both loads. VDDL also fell to 1.434 V at ff_cold and
  3.6 V, where the clocked load is 1.07 uA against 0.37 uA at 2.2 V. The
  cell at fault is vibra_vddl.

Logic rail runs with no figure
  At ss_cold_hv and 3.6 V (the sign-off ss_cold corner at 3.6 V) READY was
  still low 1 us before the bench's peak at 0.4 ms, so no conversion ran
  and the vddl deck printed no range. A run of the same deck with the
  READY nets saved gave BIAS_OK at 51 us, VOK and the enable at 84 us, and
  READY at 441 us. The delay of vibra_iface (2 nA into the MIM capacitor
  up to the Schmitt trigger) takes 357 us there, because the bias is at
  its lowest and the trigger's threshold is highest at 3.6 V. Either the
  deck places its peak after the slowest READY or the delay is shortened.
  At ff_hot_rhigh and 3.6 V the vddl run had not finished after 30 minutes
  and was stopped, where the other vddl runs took about 5 minutes. Its
  cause was not found.

VHI on a slow crossing at 0 C and 3.6 V
  vhi_margin_slow was -36.3 mV at ff_cold and -33.7 mV at ss_cold_hv,
  against -25 mV. It is met at every crossing at 70 C or 2.2 V. A run of
  the same ff_cold deck with the selector's inner nodes saved put the
  minimum on the slow fall of VR through VST (t = 3.20 ms, VR 2 mV above
  VST), where the comparator output XB sat at 1.45 V, mid-way in its 0 to
  3.6 V swing. Neither selected switch is then fully on, and the load
  (0.37 uA at that moment) pulls VHI 35 mV below VST. The first stage of
  the VHI comparator in vibra_bulksel lacks gain at 0 C with VST = 3.6 V.

ZCS tail energy at the high supply
  zcs_tail_energy was 13.4 nJ at ff_cold, 11.8 nJ at ff_hot_rhigh and
  10.9 nJ at ss_cold_hv, against 7.5 nJ. The row is already open at the
  sign-off corners (13.6 nJ at ff_hot). Every miss is at VST = 3.6 V, where
  MPA has the most gate drive and the least on-resistance, so the early
  threshold of about 10 mV across it leaves the most current in the coil
  (1.66 to 1.95 mA against 1.10 to 1.34 mA at 2.2 V). Fast transistors at
  0 C give the lowest on-resistance and the worst case. The cell at fault
  is vibra_zcs, whose threshold and pair offset set the current.
