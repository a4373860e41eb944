=====================================
vibra-invert behavioural model
=====================================

1 Model
=======

The model (``vibra/model.py``) follows the piezo through one half-wave at a
time and repeats the half-waves from an empty piezo until they repeat, with a
period of one half-wave, or of two where OV and PEAK conversions take turns.
Every resistance, threshold, delay and charge in it is measured by the block
decks of the model bench at the same corner and storage voltage (section 2).
The external parts are the bench models: CP = 47 nF with 10 ohm in series and
20 Mohm across, L = 10 mH with 23 ohm, and a 60 Hz source of amplitude VP0.

1.1 Rise
--------

Between conversions the piezo follows the source, -VP0 cos(theta) with theta
counted from the previous maximum, from the residual r it held when it was
released at theta_r. The leak and the load of the rectified node I_VR(v)
discharge it::

    dv/dtheta = VP0 sin(theta) - (v / Rleak + I_VR(v)) / (omega CP)

The load is a table of the piezo current less the leak, read on the rise of
the detect deck. It is about 25 nA while VR is below VST and 170 to 350 nA
once the VHI domain and the OV sense draw from VR. The half-wave's peak Vpk
is the largest v up to theta = pi.

1.2 Detection and OV
--------------------

PEAK fires when the source has fallen by the detector's drop dV below the
maximum, at theta = pi + acos(1 - dV / VP0), and EXTRACT starts 8 us later
(clock start, synchroniser and WAKE). With RCI on, a rise through the OV
knee starts a conversion with TAIL at once, and the rest of the rise is
converted on PEAK if the piezo passes the NVC level again.

1.3 Extraction
--------------

EXTRACT and TAIL are a series RLC of CP and the coil. From v0 and i0 after t::

    v(t) = exp(-a t) (v0 cos(wd t) + (a v0 - i0 / CP) sin(wd t) / wd)
    i(t) = exp(-a t) (i0 cos(wd t) + (v0 / L - a i0) sin(wd t) / wd)
    a = R / 2L,  wd^2 = 1 / (L CP) - a^2

EXTRACT runs with R = 10 + 23 ohm + R_NVC + R_S + R_MNX2 until v falls to the
NVC level V_NVC, where ZVS ends it. With TAIL (RCI off, or after OV) the
direct pair takes over with R = 10 + 23 ohm + R_pair until v falls to R_zvs
times the coil current, where ZVS ends it again. While the path changes, the
coil keeps charging the piezo for a hand-over time t_h, so the piezo is left
at v + i t_h / CP and the coil gives up that energy. Below V_NVC nothing is
extracted, because no ZVS comes before the EXTRACT bound.

1.4 Transfer and ZCS
--------------------

The coil then drives storage through MNX1 and MPA, with R = 23 ohm + R_MNX1 +
R_MPA and tau = L / R::

    i(t) = i0 exp(-t / tau) - (VST / R)(1 - exp(-t / tau))
    E    = VST * integral of i(t) dt up to MPA opening

ZCS trips where the drop across MPA reaches its threshold V_ZCS, so at
i = V_ZCS / R_MPA, no earlier than its arming 1.5 us into TRANSFER, and MPA
opens t_ZCS later. The current left at that moment finishes through the MPA
body diode, which delivers L i_off^2 VST / (2 (VST + V_D)) into storage. A
reverse current at turn-off would be lost in FREEWHEEL.

1.5 Inversion
-------------

With RCI on, INVERT leaves -k times the piezo voltage that EXTRACT and the
hand-over left, and loses 0.5 CP v^2 (1 - k^2). The piezo is released at the
end of INVERT, about 70 us plus the transfer after EXTRACT.

1.6 Control, idle and figures
-----------------------------

Each conversion costs VST times its control charge, and each half-wave VST
times the idle current over 8.33 ms. The energy into storage per half-wave is
what the transfer and the body diode deliver less these. The efficiency is
that energy over 0.5 CP Vpk^2, as the harvest bench defines ``eta_pct``, and
the output power is that energy times 120 per second. The RCI gain is the
output power with RCI on over that with RCI off, both in steady state.

2 Parameters
============

The model bench (``python3 -m vibra.model_bench``, bench ``model`` in
``signoff/vibra.toml``) runs six decks of ``benches/model`` through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, at the corner of the run and at its
storage voltage SIGNOFF_VDD, and writes ``model_params.toml`` in the run
folder. Every block is its schematic except the peak detector, which is its
extracted layout, and whose loop and comparator the detector's noise deck
holds alone as schematics. The decks and their figures are listed below.

================ ===================================================== =========================================
deck             set-up                                                parameters
================ ===================================================== =========================================
convert.sp       NVC, bulk selector, bias, switches, ZVS and ZCS,      R_NVC, R_S, R_MNX2, V_NVC (EXTRACT);
rci = 0          coil, piezo charged to 3.7 V with P2 high, EXTRACT,   R_pair of D2, R_zvs, t_h (TAIL); R_MNX1,
                 TAIL, TRANSFER, FREEWHEEL by a logic stand-in         R_MPA, V_ZCS, t_ZCS, V_D, control charge
convert.sp       the same, 2.9 V with P1 high, EXTRACT, TRANSFER,      the same for EXTRACT and TRANSFER, t_h
rci = 1          FREEWHEEL and INVERT of 68 us through D1              after EXTRACT, k and R_pair of D1,
                                                                       control charge with INVERT
detect.sp        bias, NVC, bulk selector and detector, one rise of    dV at PEAK, OV knee, load of VR
                 a 2.5 V amplitude from an empty piezo
rest.sp          whole core with the RTL sequencer, piezo at rest,     idle current (mean from 1.0 to 1.5 ms)
                 storage ramped in 100 us
noise_detect.sp  bias, filter, the detector's loop and comparator,     detector noise (section 4)
                 VR at 3.0 V, ``.ac`` and ``.noise`` as the loop
                 tracks and 15 mV before the comparator trips
noise_zcs.sp     bias with BOOST high, ZCS armed, ``.ac`` and          ZCS noise (section 4)
                 ``.noise`` at the static trip of the MPA drop
================ ===================================================== =========================================

A resistance is energy-weighted over its state, the integral of its drop
times the coil current over that of the current squared, so it holds the
switching at the ends of the state as well. The control charge is the
storage charge of the conversion less the blocks' standing current and less
the coil current that MPA returns. A conversion with TAIL takes the rci = 0
figures and one with INVERT the rci = 1 figures.

The parameters of the runs named in section 3 are given below for both
storage voltages of each corner.

===================== ======= ======= ======= ======= ======= =======
parameter             tt      tt      ss_cold ss_cold ff_hot  ff_hot
storage (V)           2.2     2.7     2.2     2.7     2.2     2.7
===================== ======= ======= ======= ======= ======= =======
dV at PEAK (mV)       79.7    83.0    81.7    81.5    81.4    85.2
OV knee (V)           4.49    4.50    4.72    4.74    4.22    4.24
idle (nA)             107.6   111.3   90.9    94.7    146.2   152.4
VR load at 3 V (nA)   201     212     180     186     297     312
R_NVC (ohm)           8.89    9.53    8.91    9.58    9.04    9.66
R_S (ohm)             2.96    2.28    3.05    2.23    3.03    2.42
R_MNX2 (ohm)          4.35    3.56    4.19    3.40    4.72    3.90
V_NVC, RCI on (V)     1.28    1.35    1.36    1.44    1.18    1.25
R_pair, TAIL (ohm)    17.7    13.9    17.2    13.4    19.0    15.2
R_zvs (ohm)           9.33    5.21    8.96    4.89    10.33   6.04
R_MNX1 (ohm)          2.20    1.79    2.14    1.73    2.37    1.94
R_MPA (ohm)           11.0    8.37    11.1    8.25    11.2    8.74
V_ZCS (mV)            5.61    5.34    5.16    4.93    6.44    6.02
t_ZCS (ns)            39.0    38.5    39.4    38.7    38.7    38.2
V_D (V)               0.70    0.72    0.77    0.80    0.63    0.64
k                     0.840   0.851   0.841   0.853   0.835   0.847
control, TAIL (nC)    0.73    0.74    0.72    0.65    0.82    0.86
control, INVERT (nC)  0.48    0.47    0.46    0.38    0.57    0.59
detector noise (uV)   186     182     158     157     210     210
ZCS noise (uV)        7.2     6.3     6.0     5.7     9.6     7.5
===================== ======= ======= ======= ======= ======= =======

The hand-over time is 0.47 us after TAIL and 0.43 us after EXTRACT at every
corner. R_NVC is 12.7 to 14.7 ohm in the rci = 1 deck, which starts lower.

3 Figures
=========

The figures below come from the model, 2026-12-23 runs of the model bench
with its noise decks, made after the tracking-loop change of run H, ``signoff sim signoff/vibra.toml model`` at each
corner and both storage voltages, one core each. The rows judge
``rci_gain`` at 2.2 V and ``eta_pct`` at 2.7 V (tt only for the efficiency
row); the other column is for the plots.

========== ================================ =============================== ==============
corner     RCI gain, 1.0 V, VST 2.2 V        efficiency, 2.0 V, RCI off,     CPU per corner
                                             VST 2.7 V
========== ================================ =============================== ==============
tt         2.366 (15.52 over 6.56 uW)       74.85 %                         72 s
ss_cold    2.428 (15.99 over 6.58 uW)       75.22 %                         72 s
ff_hot     2.304 (14.62 over 6.35 uW)       74.06 %                         69 s
========== ================================ =============================== ==============

The RCI gain meets the specification's 1.8 at every corner and misses the
2.5 stretch. The CPU time is that of the block decks of both storage
voltages, of which the two noise decks take 1.9 to 2.3 s at each. The rest
of a run, the model with the noise estimate of section 4 and signoff's own
set-up, takes about 3 s.

The transistor figures of the harvest bench (run H, schematic with the
extracted detector) are compared below with the model at the same points.
At tt the model's efficiency is 0.20 points above the transistors' 74.65 %,
against the 3 point goal.

========= ====== ===== ====== ========== ========== =========== ===========
corner    VST    VP0   RCI    eta model  eta trans.  P model     P trans.
========= ====== ===== ====== ========== ========== =========== ===========
tt        2.7    2.0   off    74.85 %    74.65 %     29.85 uW    29.78 uW
ss_cold   2.7    2.0   off    75.22 %    75.07 %     30.12 uW    30.04 uW
ff_hot    2.7    2.0   off    74.06 %    73.75 %     29.28 uW    29.13 uW
tt        2.2    1.0   on     61.94 %    62.02 %     15.52 uW    15.68 uW
ss_cold   2.2    1.0   on     60.98 %    61.58 %     15.99 uW    16.37 uW
ff_hot    2.2    1.0   on     62.43 %    61.57 %     14.62 uW    14.40 uW
tt        2.7    0.8   off    none       61.33 %     -0.54 uW    3.82 uW
tt        2.7    0.8   on     55.76 %    55.07 %     11.17 uW    11.07 uW
ss_cold   2.2    0.8   on     55.41 %    55.87 %     10.97 uW    11.16 uW
tt        2.7    2.0   on     72.99 %    75.41 %     32.23 uW    36.76 uW
ss_cold   2.2    2.0   on     71.84 %    74.22 %     34.94 uW    39.65 uW
========= ====== ===== ====== ========== ========== =========== ===========

At 2.0 V with RCI on, OV and PEAK conversions take turns in the transistors
as in the model. The harvest bench counts half-waves 4 to 6, two OV and one
PEAK, while the model averages one of each, so the two differ by about 2.4
points there. At 0.8 V with RCI off the model, whose detector drop is now
83 mV at tt, 2.7 V, extracts nothing (section 5), while the transistors
deliver 3.82 uW. The model's peak at 2.0 V with RCI on is 4.51 V at tt
against 4.53 V in the transistors.

The loss shares of one half-wave at 2.0 V, RCI off, tt, 2.7 V are given below
as shares of 0.5 CP Vpk^2.

=========================================== =======
loss                                        share
=========================================== =======
detector drop before EXTRACT                4.5 %
EXTRACT (piezo, coil, NVC, S, MNX2)         8.1 %
TAIL (piezo, coil, direct pair)             6.5 %
TRANSFER (coil, MNX1, MPA)                  4.5 %
ZCS early trip through the body diode       0.1 %
control charge                              0.6 %
idle current                                0.8 %
delivered                                   74.8 %
=========================================== =======

The loss shares of one half-wave at 1.0 V, RCI on, tt, 2.2 V are given below
in the same way, as the model bench prints them from the tt parameters at
2.2 V. Of the 208.8 nJ on the piezo at the 2.98 V peak, the piezo keeps the
inverted residual of 1.11 V into the next half-wave, which is listed as
kept. INVERT loses 0.5 CP v^2 (1 - k^2) in the direct pair, the coil and
the piezo.

=========================================== =======
loss                                        share
=========================================== =======
detector drop before EXTRACT                5.4 %
EXTRACT (piezo, coil, NVC, S, MNX2)         7.6 %
TRANSFER (coil, MNX1, MPA)                  3.7 %
ZCS early trip through the body diode       0.1 %
INVERT (piezo, coil, direct pair)           5.8 %
control charge                              0.5 %
idle current                                0.9 %
delivered                                   61.9 %
inverted residual kept on the piezo         14.0 %
=========================================== =======

The plots ``doc/plots/model_tt.png``, ``model_ss_cold.png`` and
``model_ff_hot.png`` draw the model's efficiency at 2.7 V and its output
power and RCI gain at 2.2 V against amplitude from 0.5 to 2.5 V, with the
transistor figures of run H marked where their storage voltage matches.
``make model-plots`` runs the bench at every corner and redraws them from
``build/signoff/vibra/spec/values.csv``, or from the folder of harvest runs
given as ``TRANSISTORS``. The plots in ``doc/plots`` were drawn from the run
above and the harvest runs of run H. Above about 1.7 V with RCI on, OV
conversions cap the power, which flattens the curves and takes the gain down
to about 1.

4 Comparator noise
==================

ngspice's devices are silent in transient and it has no periodic noise
analysis, so the comparator noise of the model is an estimate from
``.noise``. The two noise decks bias the detector's comparator path and the
ZCS comparator at their operating points as they decide, and take the gain
(``.ac``) and the noise (``.noise``) from the comparator's input to the
output of its first stage, from 0.1 Hz to 1 GHz. The rms input-referred
noise is::

    v_n^2 = integral of S_in(f) |H(f) / H(f0)|^2 df

with S_in the input-referred density of ``.noise``, H the gain of ``.ac``
and f0 = 0.1 Hz. The weight is the first stage's own response, so the
noise counts as far as the stage passes it to the decision, and its
integral is the noise bandwidth that the bench prints. A figure that is
missing or not finite fails the bench, as do runs whose two gains differ by
more than 2 % (they would look at different paths) and devices whose noise
is negative and holds more than 1e-3 of the output noise.

4.1 Detector
------------

The input is VR and the first stage's outputs are the comparator's load
nodes, so the path holds the filter, the follower, and the comparator's
pair and loads. The loop and comparator are the schematics of
``cells/vibra_peakdet.spice``, the filter is in kit parts, and VR and the
local supply sit at 3.0 V, the peak of a 1.0 V half-wave with RCI on. The
threshold noise has two independent parts, which add in quadrature.

- Hold. While the loop tracks the peak, the hold carries the noise of the
  filter, follower, OTA and charger within the loop's band, and keeps the
  sample it has when the charger lets go. This is the hold's total noise at
  the tracking operating point, referred to VR by the loop's gain of 0.82.
- Comparator path. The hold is kept quiet at its tracked level, VR falls,
  and the comparator is biased 15 mV (in VR) before its static trip, on the
  branch it holds before PEAK. Nearer the trip the positive feedback of its
  cross-coupled loads raises the gain and narrows the band, and the stage
  stops following the input. At PEAK a 2.0 V half-wave falls at about
  210 V/s, and at tt the path's corner of 4.3 kHz lets the input move 7.9 mV
  in one time constant. The bench fails where this lag exceeds the 15 mV
  margin, so the band that decides PEAK is no wider than the one measured
  and the figure is an upper estimate. The same deck run by hand at tt,
  2.2 V (2026-12-22, before the tracking-loop change) gave 127 and 93 uV
  for the path at 10 and 5 mV, against 156 uV at 15 mV.

The slow part of the follower's and filter's noise is counted in both
parts, although it cancels between the peak and PEAK, which also reads high.
The droop sink's shot noise, integrated on the 5 pF hold over the 1 ms from
the peak to PEAK, is about 20 uV (the square root of q I T / C^2 with
I = 70 pA, by hand) and is left out.

4.2 ZCS
-------

The input is the drop across MPA (LX2 above VST), with the bias block's
boost current on and ZCS armed, and the first stage's output is B. MPA is a
10 ohm resistor in the deck, so no kit switch is in the path. The
comparator is biased at its static trip, where the inverter after B reads
mid-supply, which is 7.4 mV at tt, 2.2 V against the 5.6 mV of a
conversion. The
drop falls by about 2.4 mV/us in TRANSFER and covers the difference in
0.8 us, within B's time constant of 3.2 us (a 50 kHz corner at tt, 2.2 V),
so the stage decides within its own band and the band is B's.

The kit's negative noise of a fully-on nfet_g5v0d10v5 shows in this deck
with VST at 2.7 V. The nMOS of the bias block's BOOST inverter and of the
ZCS arming inverter (Vds = 0) read negative, at most 2e-7 of the output
noise. Neither is in the comparator's signal path, and the bench names them
in its output.

4.3 Figures
-----------

The noise figures of the model bench runs of 2026-12-23 (tt, ss_cold and
ff_hot, at both storage voltages) are listed below, from the schematics of
the bias block, the detector's loop and comparator, and ZCS. The detector's
figures are in VR and ZCS's across MPA, with each noise bandwidth.

========= ====== ============ ================= ================= ================
corner    VST    detector     comparator path   hold              ZCS
========= ====== ============ ================= ================= ================
tt        2.2    186 uV       160 uV, 5.6 kHz   94 uV, 2.8 kHz    7.2 uV, 79 kHz
tt        2.7    182 uV       156 uV, 5.6 kHz   94 uV, 2.9 kHz    6.3 uV, 63 kHz
ss_cold   2.2    158 uV       133 uV, 4.4 kHz   84 uV, 2.2 kHz    6.0 uV, 52 kHz
ss_cold   2.7    157 uV       133 uV, 4.4 kHz   84 uV, 2.3 kHz    5.7 uV, 47 kHz
ff_hot    2.2    210 uV       181 uV, 7.1 kHz   108 uV, 3.7 kHz   9.6 uV, 137 kHz
ff_hot    2.7    210 uV       180 uV, 7.1 kHz   107 uV, 3.7 kHz   7.5 uV, 96 kHz
========= ====== ============ ================= ================= ================

Against the detector's drop of about 83 mV and the 5.6 mV of ZCS, the noise
is 0.2 % and 0.1 % of the threshold.

4.4 Effect on the figures
-------------------------

The model takes each threshold as normal about its nominal value with the
rms noise above, held through a steady state. The first order averages out,
so the mean of a figure moves by its curvature only. The bench takes the
Gaussian average from the three-point Gauss-Hermite rule, which is exact
for a figure up to fifth order in the threshold. The spread is the slope
times the noise, the rms change of the figure from one draw of the
threshold to the next. The comparators' noises are independent, so their
mean shifts and their variances add. A draw held through a steady state
suits the flicker noise. White noise changes the threshold from one
half-wave to the next and reaches the next half-wave only through the
residual, which the estimate does not follow.

The bench prints the slopes and the effect in every run. At tt, 2.7 V the
efficiency at 2.0 V with RCI off moves by 0.041 points per mV of detector
threshold and by 0.050 points per mV of ZCS threshold. The effect at the
rows' conditions is listed below, from the same runs.

========= ============================== =================================== ==============
corner    efficiency, 2.0 V, RCI off,    output power, 1.0 V, RCI on,        RCI gain,
          VST 2.7 V: mean, spread        VST 2.2 V: mean, spread             mean
========= ============================== =================================== ==============
tt        -3.4e-7, 0.0075 points         +0.43 pW, 5.1 nW                    -3e-8
ss_cold   -2.8e-7, 0.0065 points         -0.18 pW, 4.5 nW                    -1e-7
ff_hot    -4.2e-7, 0.0087 points         +0.66 pW, 5.6 nW                    -1e-8
========= ============================== =================================== ==============

The printed ``rci_gain`` and ``eta_pct`` stay the nominal figures. With the
noise they would move by under 1e-6 points and 1e-6 of the gain, far below
the model's 0.20 point agreement with the transistors. The transistor
figures of the harvest bench, against which the model is compared, are
noiseless because ngspice's devices are silent in transient, so the
nominal figure is the one that compares with them.

5 What the model leaves out
===========================

The model leaves out the following, each with its size where it is known.

- Comparator noise in the printed figures, which are nominal (section 4),
  and the noise of ZVS, the NVC comparators and OV, for which no noise deck
  is run.
- Mismatch. The bench runs the nominal devices of each corner only.
- The NVC level's dependence on current. V_NVC is read at the current of its
  deck, and the NVC conducts further at lower currents. Below 0.75 to 0.85 V
  with RCI off, depending on the corner, the model extracts nothing, and near
  that amplitude it understates the transistors.
- Resistances away from their deck. Each resistance is weighted over the
  discharge of its deck (3.7 V with RCI off, 2.9 V with RCI on) and is held
  at other amplitudes.
- The interface shifters and the sequencer's own delays. The convert deck's
  stand-in moves the enables 20 ns after ZVS and ZCS, and its enables come
  from ideal sources through 1 kohm, so their gate charge is not in the
  control charge. The rest deck holds the sequencer as RTL, so the leakage of
  its kit cells is left out (111.3 against 111.6 nA of the idle bench at tt).
- The source's movement during a conversion, except for the phase at which
  the piezo is released, the 30 pF across the coil, and the energy of the
  coil node capacitances.
- Substrate injection by the MPA body diode and the coil nodes below VSS.
  Like ngspice, the model credits the body-diode tail to storage.

6 Files
=======

The model and its bench are made of the files listed below.

================================ =============================================
file                             contents
================================ =============================================
``vibra/model.py``               the model and its parameter file
``vibra/model_params.py``        parameters from the decks' tables
``vibra/model_bench.py``         the command bench
``benches/model/*.sp``           the block decks
``scripts/plot_model.py``        the plots, ``make model-plots``
``tests/test_model*.py``         hand-calculated cases, synthetic decks
================================ =============================================
