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
``signoff/vibra.toml``) runs four decks of ``benches/model`` through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, at the corner of the run and at its
storage voltage SIGNOFF_VDD, and writes ``model_params.toml`` in the run
folder. Every block is its schematic except the peak detector, which is its
extracted layout. The decks and their figures are listed below.

============ ===================================================== =========================================
deck         set-up                                                parameters
============ ===================================================== =========================================
convert.sp   NVC, bulk selector, bias, switches, ZVS and ZCS,      R_NVC, R_S, R_MNX2, V_NVC (EXTRACT);
rci = 0      coil, piezo charged to 3.7 V with P2 high, EXTRACT,   R_pair of D2, R_zvs, t_h (TAIL); R_MNX1,
             TAIL, TRANSFER, FREEWHEEL by a logic stand-in         R_MPA, V_ZCS, t_ZCS, V_D, control charge
convert.sp   the same, 2.9 V with P1 high, EXTRACT, TRANSFER,      the same for EXTRACT and TRANSFER, t_h
rci = 1      FREEWHEEL and INVERT of 68 us through D1              after EXTRACT, k and R_pair of D1,
                                                                   control charge with INVERT
detect.sp    bias, NVC, bulk selector and detector, one rise of    dV at PEAK, OV knee, load of VR
             a 2.5 V amplitude from an empty piezo
rest.sp      whole core with the RTL sequencer, piezo at rest,     idle current (mean from 1.0 to 1.5 ms)
             storage ramped in 100 us
============ ===================================================== =========================================

A resistance is energy-weighted over its state, the integral of its drop
times the coil current over that of the current squared, so it holds the
switching at the ends of the state as well. The control charge is the
storage charge of the conversion less the blocks' standing current and less
the coil current that MPA returns. A conversion with TAIL takes the rci = 0
figures and one with INVERT the rci = 1 figures.

The parameters of the run named in section 3 are given below for both
storage voltages of each corner.

===================== ======= ======= ======= ======= ======= =======
parameter             tt      tt      ss_cold ss_cold ff_hot  ff_hot
storage (V)           2.2     2.7     2.2     2.7     2.2     2.7
===================== ======= ======= ======= ======= ======= =======
dV at PEAK (mV)       78.7    80.7    78.5    77.9    79.6    82.5
OV knee (V)           4.48    4.51    4.72    4.74    4.22    4.24
idle (nA)             98.8    101.9   83.8    86.9    134.6   140.2
VR load at 3 V (nA)   193     202     172     179     286     322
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
===================== ======= ======= ======= ======= ======= =======

The hand-over time is 0.47 us after TAIL and 0.43 us after EXTRACT at every
corner. R_NVC is 12.7 to 14.7 ohm in the rci = 1 deck, which starts lower.

3 Figures
=========

The figures below come from the model, 2026-12-22 run of the model bench,
``signoff sim signoff/vibra.toml model`` at each corner, which ran both
storage voltages. The rows judge ``rci_gain`` at 2.2 V and ``eta_pct`` at
2.7 V (tt only for the efficiency row); the other column is for the plots.

========== ================================ =============================== ==============
corner     RCI gain, 1.0 V, VST 2.2 V        efficiency, 2.0 V, RCI off,     CPU per corner
                                             VST 2.7 V
========== ================================ =============================== ==============
tt         2.361 (15.57 over 6.60 uW)       75.00 %                         79 s
ss_cold    2.421 (16.10 over 6.65 uW)       75.42 %                         82 s
ff_hot     2.298 (14.71 over 6.40 uW)       74.25 %                         75 s
========== ================================ =============================== ==============

The RCI gain meets the specification's 1.8 at every corner and misses the
2.5 stretch. The CPU time is that of the block decks of both storage
voltages; the model itself takes well under a second.

The transistor figures of the harvest bench (run D, schematic with the
extracted detector) are compared below with the model at the same points.
At tt the model's efficiency is 0.36 points above the transistors' 74.64 %,
against the 3 point goal.

========= ====== ===== ====== ========== ========== =========== ===========
corner    VST    VP0   RCI    eta model  eta trans.  P model     P trans.
========= ====== ===== ====== ========== ========== =========== ===========
tt        2.7    2.0   off    75.00 %    74.64 %     29.96 uW    29.81 uW
ss_cold   2.7    2.0   off    75.42 %    75.20 %     30.26 uW    30.13 uW
ff_hot    2.7    2.0   off    74.25 %    73.89 %     29.36 uW    29.22 uW
tt        2.2    1.0   on     62.09 %    62.18 %     15.57 uW    15.74 uW
ss_cold   2.2    1.0   on     61.24 %    61.75 %     16.10 uW    16.45 uW
ff_hot    2.2    1.0   on     62.66 %    61.84 %     14.71 uW    14.50 uW
tt        2.7    0.8   off    64.66 %    62.05 %     3.90 uW     3.88 uW
tt        2.7    0.8   on     56.07 %    55.44 %     11.26 uW    11.17 uW
ss_cold   2.2    0.8   on     55.75 %    55.99 %     11.07 uW    11.20 uW
tt        2.7    2.0   on     73.09 %    75.50 %     32.27 uW    36.64 uW
ss_cold   2.2    2.0   on     71.92 %    74.25 %     34.94 uW    39.45 uW
========= ====== ===== ====== ========== ========== =========== ===========

At 2.0 V with RCI on, OV and PEAK conversions take turns in the transistors as
in the model, with peaks of 4.51 to 4.53 V and 3.25 to 3.29 V in the
transistors and 4.51 and 3.31 V in the model at tt. The
harvest bench counts half-waves 4 to 6, two OV and one PEAK, while the model
averages one of each. Weighted as the bench counts, the model gives 910 nJ
against 916 nJ at tt and 979 against 986 nJ at ss_cold. At 0.8 V with RCI
off the power agrees but the model's steady-state peak is lower, so its
efficiency reads 2.6 points high.

The loss shares of one half-wave at 2.0 V, RCI off, tt, 2.7 V are given below
as shares of 0.5 CP Vpk^2.

=========================================== =======
loss                                        share
=========================================== =======
detector drop before EXTRACT                4.3 %
EXTRACT (piezo, coil, NVC, S, MNX2)         8.2 %
TAIL (piezo, coil, direct pair)             6.5 %
TRANSFER (coil, MNX1, MPA)                  4.6 %
ZCS early trip through the body diode       0.1 %
control charge                              0.6 %
idle current                                0.7 %
delivered                                   75.0 %
=========================================== =======

The plots ``doc/plots/model_tt.png``, ``model_ss_cold.png`` and
``model_ff_hot.png`` draw the model's efficiency at 2.7 V and its output
power and RCI gain at 2.2 V against amplitude from 0.5 to 2.5 V, with the
transistor figures of run D marked where their storage voltage matches.
``make model-plots`` runs the bench at every corner and redraws them from
``build/signoff/vibra/spec/values.csv``, or from the folder of harvest runs
given as ``TRANSISTORS``. The plots in ``doc/plots`` were drawn from the run
above and the harvest runs of run D. Above about 1.7 V with RCI on, OV
conversions cap the power, which flattens the curves and takes the gain down
to about 1.

4 What the model leaves out
===========================

The model leaves out the following, each with its size where it is known.

- Comparator noise. No .noise deck is run, and ngspice has no periodic noise
  analysis. At tt and 2.7 V the efficiency moves by 0.041 points per mV of
  detector threshold and by 0.050 points per mV of ZCS threshold, so 12 mV
  rms at the detector or 10 mV rms at ZCS would move it by 0.5 point. The
  bench prints these slopes in every run.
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
  its kit cells is left out (101.9 against 102.2 nA of the idle bench at tt).
- The source's movement during a conversion, except for the phase at which
  the piezo is released, the 30 pF across the coil, and the energy of the
  coil node capacitances.
- Substrate injection by the MPA body diode and the coil nodes below VSS.
  Like ngspice, the model credits the body-diode tail to storage.

5 Files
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
