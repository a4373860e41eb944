# vibra-invert

vibra-invert is a nano-power interface in SKY130 between a piezoelectric
transducer and the storage node of a battery-less sensor node. It performs
synchronous electrical charge extraction (SECE) with residual charge inversion
(RCI). Each peak of the rectified piezo voltage is moved through one external
coil into storage. With RCI on, the charge left on the piezo is rung back
through the same coil with the opposite sign, so that weak vibrations still
charge the storage node. The core runs from its storage node (2.2 to 3.6 V,
0 to 70 C) and idles at 250 nA or less.

## Block diagram

```
      piezo (47 nF)                       coil (10 mH, outside the core)
     P1 ----+---------------------+------ LX1 ~~~~~~~~~~~~~~~~ LX2
     P2 --+-|---------------------|-+      |                    |
          | |                     | |      |                    |
       +--v-v-------+  VR   +-----v-v------v--------------------v----+
       | vibra_nvc  |------>|            vibra_switches              |
       | NVC, OV,   |   |   | S (VR-LX1), MNX1, MNX2, MPA (LX2-VST), |
       | POL        |   |   | bootstrapped MA1 MA2 MB1 MB2, drivers  |
       +------------+   |   +-------------------^--------------------+
                        |                       | EN_* (VDDL level)
       +----------------v--+   +-----------+    |    +-----------------+
       |  vibra_peakdet    |   | vibra_zvs |    |    |  sequencer      |
       |  RC filter, OTA,  |   | vibra_zcs |    +----|  (RTL, VDDL)    |
       |  hold, comparator |   +-----+-----+         +--------^--------+
       +---------+---------+         |                        |
                 | PEAK              | ZVS, ZCS               |
                 v                   v                        |
       +---------------------------------------------------+  |
       |  vibra_iface: down and up shifters, READY         |--+
       +---------------------------------------------------+
       +------------+  +------------+  +---------------+
       | vibra_bias |  | vibra_vddl |  | vibra_bulksel |   VST = storage
       | 16 nA      |  | VDDL 1.6 V |  | VHI, VWS      |
       +------------+  +------------+  +---------------+
```

## Results

The table below gives the rows of the specification and the project's own
rows as far as they are built. Every figure comes from the schematic (each
analog block as transistors, the sequencer as RTL through d_cosim, or as kit
cells in the idle and power-up benches), from the sign-off run recorded in
section "Runs" below. No block is drawn yet, so no figure comes from an
extracted layout, and no figure comes from the model, which is not built yet.
Rows that are not met stand in `signoff/pending` with their best figure.

| row | limit | figure | bench, corners | source |
|---|---|---|---|---|
| idle current, 2.7 V, 27 C | at most 250 nA (160 stretch) | 90.4 nA | idle, tt | schematic, run A |
| efficiency, 2.0 V, RCI off, VST 2.7 V | 70 % tt, 60 % every corner | 75.4 % tt, 76.2 % ss_cold, 74.0 % ff_hot | harvest | schematic, run B |
| efficiency over mismatch | 60 % | 74.1 to 76.1 % (5 samples) | harvest, tt | schematic, run B |
| low amplitude, 0.8 V, RCI on | 3 extractions, 0 false | 3 and 0 at tt, ss_cold, ff_hot | harvest | schematic, run B |
| main function, 1.0 V, RCI on, VST 2.2 V | 15 uW tt over 5 samples, 12 uW every corner | 16.2 uW tt, 17.0 uW ss_cold, 14.8 uW ff_hot; 15.9 to 16.8 uW in 4 samples, -0.18 uW in sample 3 (unmet) | harvest | schematic, run B |
| piezo ceiling, 2.0 V, RCI off | at most 5.0 V | 3.97 V | harvest, all corners | schematic, run B |
| piezo ceiling, 0.8 V, RCI on | at most 5.0 V | 2.69 V | harvest, all corners | schematic, run B |
| detection, 0.8 to 2.0 V | at least 92 % | 94.9 % least over corners, 93.8 % least over 20 samples | detect | schematic, run C |
| bias start-up, 1 us to 10 ms ramps | at least 8 nA | 12.9 nA least (ss_cold) | startup, all corners | schematic, run C |
| tracking loop phase margin | at least 45 degrees | 67.4 degrees least (ff_hot, 0.8 V) | track, all corners | schematic, run C |
| inversion ratio k, 1.5 V residual, VST 2.2 V (own row) | at least 0.8 | 0.835 least (ff_hot) | inversion, all corners | schematic, run C |
| piezo ceiling, 1.0 V, RCI on, VST 2.2 V | at most 5.0 V | 3.10 V (ss_cold) | harvest, all corners | schematic, run B |
| piezo ceiling, 2.0 V, RCI on | at most 5.0 V | 4.38 V (ss_cold), 4.15 V (tt) | harvest | schematic, run B |
| inverted residual, 1.0 V, RCI on (own row) | at least 1.0 V | 1.02 V (ff_hot), 1.12 V (tt), 1.19 V (ss_cold) | harvest, all corners | schematic, run B |
| VDDL range, VST 2.2 V, ff_hot (own rows) | 1.45 to 1.8 V | 1.466 to 1.679 V | vddl, ff_hot | schematic, `signoff sim` |
| sequencer bench | 0 failures | 0 of 134 checks | seq | RTL in Icarus, `scripts/seq_bench.sh` |
| RCI gain, model agreement | 1.8, 3 points | not built | model | none |
| sequencer slack and routing | 0 ns, 0 violations | not built | flow | none |

The 2.0 V RCI-on run at ff_hot, the VDDL rows at the other points, the
power-up rows, tail_low_amplitude and extraction_short_strap had not finished
in run B when this table was written. Their figures come from the sign-off
run that CI makes on every landing.

The plots below come from run B at tt (schematic). They are drawn by
`scripts/plot_harvest.py` (`make plots`).

![harvest, RCI off](doc/plots/harvest_rci_off.png)
![harvest, RCI on](doc/plots/harvest_rci_on.png)

## Runs

| run | what | where |
|---|---|---|
| A | `signoff sim signoff/vibra.toml idle --corner tt`, sequencer as kit cells | this machine, one core |
| B | `signoff run signoff/vibra.toml -j 8`, harvest rows; its detect rows ran on a deck since reverted | this machine, eight cores |
| C | `signoff sim` of the detect, startup, track and inversion benches at every corner and over mismatch, block by block | this machine |

One harvest run at tt on one core took 7 min 9 s at 2.0 V with RCI off and
about 10 min at 1.0 V with RCI on, in plain ngspice with the same netlist,
against a budget of 4 minutes (design review R8). PARK holds the coil nodes
at VSS between conversions, so the quiet part of a half-wave costs about 100
time points. Each conversion costs most of the time: about 750 MOS are
evaluated at every point, and each edge of the 1 MHz clock needs 20 to 40
points. XSPICE devices cut trtol to 1, and the harvest deck sets xtrtol back
to 7, which took three times fewer points and moved the energy of one
conversion by 0.5 %. Under a whole sign-off run on eight cores, each harvest
run takes 12 to 30 minutes, and the harvest rows alone take about 60 minutes
of wall time, against a CI budget of 30 minutes. Both are open in
`signoff/pending` (harvest-cpu-time).

## Set-up

The project needs `signoff`, the sign-off command installed on the machine,
with ngspice 45 (XSPICE and d_cosim), Icarus Verilog, Yosys with read_slang,
and the sky130A kit under `$PDK_ROOT`. `signoff` is the judge of the project:
only a last line of `SIGNOFF PASS` is a sign-off, and `SIGNOFF OPEN` means
that all that failed stands in `signoff/pending`.

The main job builds the sequencer views and runs the whole sign-off:

    make signoff

The tests (the build, the sequencer bench and the measurement scripts) pass
with:

    make test

`make sim BENCH=harvest CORNER=tt` runs one bench at one corner while
working, and `make plots` redraws the plots of `doc/plots` from the last
sign-off run.

## Documents

- `doc/interfaces.rst`: ports, levels and bias distribution of the blocks.
- `doc/design_review.rst`: faults found in the plan and how each is covered.
- `doc/failures.rst`: design failures met, with cause and fix.
