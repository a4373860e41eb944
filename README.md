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
cells in the idle and power-up benches), from run A in section "Runs" below.
No block is drawn yet, so no figure comes from an extracted layout, and no
figure comes from the model, which is not built yet. Rows that are not met
stand in `signoff/pending` with their best figure.

| row | limit | figure | bench, corners | source |
|---|---|---|---|---|
| idle current, 2.7 V, 27 C | at most 250 nA (160 stretch) | 99.3 nA | idle, tt | schematic, run A |
| efficiency, 2.0 V, RCI off, VST 2.7 V | 70 % tt, 60 % every corner | 75.3 % tt, 76.1 % ss_cold, 73.9 % ff_hot | harvest | schematic, run A |
| efficiency over mismatch | 60 % | 74.9 to 77.2 % (5 samples) | harvest, tt | schematic, run A |
| low amplitude, 0.8 V, RCI on | 3 extractions, 0 false | 3 and 0 at tt, ss_cold, ff_hot (10.2 to 11.7 uW) | harvest | schematic, run A |
| main function, 1.0 V, RCI on, VST 2.2 V | 15 uW tt over 5 samples, 12 uW every corner | 16.2 uW tt, 16.9 uW ss_cold, 14.8 uW ff_hot; samples 16.1, -0.29, 16.4, 3.5 and 16.3 uW (unmet) | harvest | schematic, run A |
| piezo ceiling, 2.0 V, RCI off | at most 5.0 V | 3.97 V | harvest, all corners | schematic, run A |
| piezo ceiling, 2.0 V, RCI on | at most 5.0 V | 4.36 V (ss_cold) | harvest, all corners | schematic, run A |
| piezo ceiling, 1.0 V, RCI on, VST 2.2 V | at most 5.0 V | 3.10 V (ss_cold) | harvest, all corners | schematic, run A |
| piezo ceiling, 0.8 V, RCI on | at most 5.0 V | 2.69 V | harvest, all corners | schematic, run A |
| detection, 0.8 to 2.0 V | at least 92 % | 94.9 % least over corners, 93.8 % least over 20 samples | detect | schematic, run A |
| bias start-up, 1 us to 10 ms ramps | at least 8 nA | 13.0 nA least (ss_cold) | startup, all corners | schematic, run A |
| tracking loop phase margin | at least 45 degrees | 67.4 degrees least (ff_hot, 0.8 V) | track, all corners | schematic, run A |
| sequencer bench | 0 failures | 0 of 134 checks | seq | RTL in Icarus, run A |
| coil nodes, 2.0 V, RCI off and on (own rows) | at most 5.5 V | 3.92 V RCI off, 4.48 V RCI on | harvest, all corners | schematic, run A |
| efficiency at 0.8 V, RCI off (own row) | at least 50 % | 58.9 % | harvest, tt | schematic, run A |
| efficiency with INV_LEN = 0 (own row) | at least 60 % | 75.3 % | harvest, tt | schematic, run A |
| inverted residual, 1.0 V, RCI on (own row) | at least 1.0 V | 1.02 V (ff_hot), 1.12 V (tt), 1.19 V (ss_cold) | harvest, all corners | schematic, run A |
| inversion ratio k, 1.5 V residual, VST 2.2 V (own row) | at least 0.8 | 0.835 least (ff_hot) | inversion, all corners | schematic, run A |
| VDDL under clocked load, VST 2.2 and 3.6 V (own rows) | 1.45 to 1.8 V | 1.513 to 1.745 V | vddl, all corners | schematic, run A |
| coil current before READY (own row) | at most 0.1 mA | 0.32 uA | powerup, all corners | schematic, run A |
| storage current before READY, 1 us ramps (own row) | at most 20 uA | 4.9 to 17.8 uA, but 1.45 mA (ss_cold) and 1.42 mA (ff_hot) at 3.6 V (unmet) | powerup, all corners | schematic, run A |
| RCI gain, model agreement | 1.8, 3 points | not built | model | none |
| sequencer slack and routing | 0 ns, 0 violations | not built | flow | none |

The idle current rose from 90.4 nA in the first cut to 99.3 nA with the
VDDL boost and the power-up fixes of run A. The new integration settings of
the idle deck do not account for it: the same netlist with the old settings
gave 99.25 nA. Which of the circuit changes adds the 9 nA was not split out.

Two runs that no row limits also show the detector's weak point: one false
detection in the 2.0 V RCI-on run at ss_cold and one in mismatch sample 2 of
the 2.0 V RCI-off run, each while the counted half-waves still converted.
The mechanism is the one that fails the main function over mismatch
(`doc/failures.rst`).

The plots below come from run A at tt (schematic). They are drawn by
`scripts/plot_harvest.py` (`make plots`).

![harvest, RCI off](doc/plots/harvest_rci_off.png)
![harvest, RCI on](doc/plots/harvest_rci_on.png)

The detector now arms on a rise since its release and is drawn
(`make layout`, `doc/plots/peakdet_layout.png`, 90,419 um^2); every bench
that holds it simulates its extracted netlist, while the track and comptrip
benches hold its loop and comparator as schematics. `signoff run
signoff/peakdet.toml` ended in SIGNOFF PASS in run C (detection_block least
92.14 %, ff_hot, 0.8 V, extracted). With the new detector at tt
(schematic, single runs): main function 15.5 to 16.7 uW over 5 samples
(met), 2.0 V RCI off 74.8 %, 0.8 V RCI on 55.5 % with 3 extractions. The
table above is from run A and older circuits; the figures of run C are in
its build folder only, and run C's wall time (102 min 51 s) is over the
30-minute aim because one harvest run stalled until its time-out.

![drawn peak detector](doc/plots/peakdet_layout.png)

## Runs

| run | what | where |
|---|---|---|
| A | `.ci/run` in a clean clone with an empty HOME: build, tests and `signoff run signoff/vibra.toml -j 8`, ending in SIGNOFF OPEN | this machine, eight cores, 52 min 10 s |
| C | `.ci/run` of commit fa7128c in a clean clone beside the locked limits with an empty HOME, beside other work on the machine: build, tests, SIGNOFF PASS for peakdet, SIGNOFF FAIL for vibra (main_function_typ sample 5 at 14.54 uW, vhi_margin_slow at ff_hot, and the ff_hot harvest run at 2.0 V with RCI on stopped at its 90-minute time-out; all three now in signoff/pending, the biased VHI selector taken out) | this machine, eight cores, 102 min 51 s wall, 279 CPU min, against the 30-minute aim |
| B | the same `.ci/run` after comment and power-up window changes, in a clean clone beside the locked limits (lock check passed), ending in SIGNOFF OPEN with the figures of run A | this machine, eight cores, about 61 min |

Run A took 52 minutes of wall time on eight cores, against a CI budget of 30
minutes. The 24 harvest runs used 80 % of the CPU time: each took 9 to 24
minutes under the full load (median 14 minutes), where a run alone at tt took
7 min 9 s (2.0 V, RCI off) and about 10 min (1.0 V, RCI on) in the first cut,
against a budget of 4 CPU minutes (design review R8). PARK holds the coil
nodes at VSS between conversions, so the quiet part of a half-wave costs
about 100 time points. Each conversion costs most of the time: about 770 MOS
are evaluated at every point, and each edge of the 1 MHz clock restarts the
time step after its breakpoint and needs 13 to 25 points. XSPICE devices cut
trtol to 1, and the harvest, idle and power-up decks set xtrtol back to 7
(three times fewer points in harvest, and with gear integration thirteen
times fewer on the slow power-up ramp). The KLU solver took the first
conversion of the 1.0 V RCI-on run from 4 min 57 s to 3 min 20 s with the
delivered energy within 0.1 %. The CPU time stays open in `signoff/pending`
(harvest-cpu-time).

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
- `doc/crossings.rst`: block benches at the crossings of the operating range (`make crossings`), with misses.

The harvest deck runs with bypass and reltol 5e-4. Against a reltol 1e-4
reference at tt (schematic), every locked point kept its counts, and
efficiency and power stayed within 0.13 points and 0.27 %. One run at 1.0 V
with RCI on took 337 CPU s with it, 514 s with the old settings and 1404 s
at reltol 1e-4, all under a fully loaded machine; the time of a run alone
was not measured again.
