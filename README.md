# vibra-invert

vibra-invert is a nano-power interface in SKY130 between a piezoelectric
transducer and the storage node of a battery-less sensor node. It performs
synchronous electrical charge extraction (SECE) with residual charge inversion
(RCI). Each peak of the rectified piezo voltage is moved through one external
coil into storage. With RCI on, the charge left on the piezo is rung back
through the same coil with the opposite sign, so that weak vibrations still
charge the storage node. The core runs from its storage node (2.2 to 3.6 V,
0 to 70 C) and is specified to idle at 250 nA or less.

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

The table gives the rows of the specification and the project's own rows,
each with the worst figure over the corners (tt, ss_cold, ff_hot) and, where
the row has samples, over its fixed-seed mismatch run. Every analog block is
simulated from its schematic except the peak detector, which is drawn and
simulated from its extracted netlist in every bench that holds it (view
"extracted detector"). The tracking loop lies wholly inside the drawn
detector, so its row is given as extracted. The sequencer runs as RTL
through d_cosim, or as kit cells in the idle, power-up and vddl benches. The
RCI gain comes from the behavioural model, whose parameters the model bench
measures on the blocks at the same corner. Figures come from run H, a
clean-clone `.ci/run` (section "Runs"). `doc/datasheet.rst` gives every row
at each corner. Rows that are not met stand in `signoff/pending` with their
reason.

| row | limit | figure | view, run |
|---|---|---|---|
| idle current, 2.7 V, 27 C, tt | at most 250 nA (160 stretch) | 111.6 nA | schematic with extracted detector, H |
| efficiency, 2.0 V, RCI off, VST 2.7 V | 70 % tt, 60 % every corner | 74.7 % tt, 73.8 % least (ff_hot) | extracted detector, H |
| efficiency over 5 samples | 60 % | 74.6 to 75.5 % | extracted detector, H |
| low amplitude, 0.8 V, RCI on | 3 extractions, 0 false | 3 and 0 at every corner | extracted detector, H |
| main function, 1.0 V, RCI on, VST 2.2 V | 15 uW tt over 5 samples, 12 uW every corner | 15.28 to 16.10 uW over samples; 14.40 uW least over corners (ff_hot) | extracted detector, H |
| piezo ceiling, 0.8 to 2.0 V, RCI on and off | at most 5.0 V | 4.74 V (2.0 V, RCI on, ss_cold) | extracted detector, H |
| detection, 0.8 to 2.0 V, 20 samples and corners | at least 92 % | 93.27 % least of 80 runs over samples; 93.69 % least over corners (ff_hot) | extracted detector, H |
| detection_block (signoff/peakdet.toml) | at least 92 % | 92.86 % least (ff_hot, 60 runs) | extracted, H; DRC and LVS clean |
| bias start-up, 1 us to 10 ms ramps | at least 8 nA | 12.97 nA least | schematic, H |
| tracking loop phase margin, at rest, VR 0.8, 2.0 and 4.8 V | at least 45 degrees | 55.6 degrees least (ff_hot, 0.8 V); 59.0 tt, 62.4 ss_cold | extracted, H |
| logic-rail loop phase margin | at least 45 degrees | 86.2 degrees | schematic, H |
| RCI gain, 1.0 V, VST 2.2 V | at least 1.8 (2.5 stretch) | 2.30 (ff_hot) to 2.43 (ss_cold) | model, H |
| model against transistors, efficiency at tt | within 3 points | 74.85 % against 74.65 %, 0.20 points | model and extracted detector, H |
| sequencer bench against its reference model, reset test | 0 failures | 0 | RTL in Icarus, H |
| sequencer slack, 1 MHz, 5 % derate | 0 ns or more | setup 594.6 / 598.8 ns, hold 0.90 / 0.20 ns (slow / fast) | routed by the stock OpenROAD flow, H |
| sequencer routing violations | 0 | 0 | routed, H |
| coil nodes, 2.0 V (own) | at most 5.5 V | 4.73 V | extracted detector, H |
| efficiency at 0.8 V RCI off; INV_LEN = 0 (own) | 50 %; 60 % | 61.3 %; 74.7 % | extracted detector, H |
| inverted residual, 1.0 V, RCI on (own) | at least 1.0 V | 1.024 V (ff_hot) | extracted detector, H |
| inversion ratio and current (own) | 0.8; 2.8 mA | 0.833; 2.98 mA | schematic, H |
| VDDL under the clocked gate-level load (own) | 1.45 to 1.8 V | 1.535 to 1.719 V over corners (H, J, V); over samples, 1.709 to 1.734 V at 3.6 V and 1.516 to 1.557 V in 4 of 5 at 2.2 V (J, K, V; sample 1 at 2.2 V gives no conversion, open) | schematic with extracted detector, H, J, K and V |
| VDDL as READY rises (own) | 1.45 to 1.8 V | 1.579 to 1.716 V | schematic, H |
| coil and storage current at power-up, ramp end plus 1 ms (own) | 0.1 mA; 20 uA | 0.00086 mA; 1937 uA at ff_hot 3.6 V, 5 of 12 cases over 20 uA (open) | schematic with extracted detector, H |
| release after inversion, quiet (own) | 0 fires | 0 over 20 samples and corners | extracted detector, H |
| warm start, 1.6 and 2.0 V (own) | at most 1 maximum missed | 1 at tt (1.6 V, release at a maximum), 0 in the other 11 cases | extracted detector, H |
| warm start, 0.8 and 1.2 V (own) | at most 1 | no PEAK at 0.8 V (open) | extracted detector, H |
| VHI - max(VST, VR), slow and fast (own) | -25 mV; -150 mV | -19.4 mV; -110.3 mV | schematic, H |
| OV knee (own) | 4.0 to 4.9 V | 4.28 to 4.73 V; 4.38 to 4.67 V over 8 samples | schematic, H |
| ZCS turn-off current and tail energy (own) | above 0; at most 7.5 nJ | 0.42 mA least; 2.79 nJ most, 2.50 nJ over 10 samples | schematic, H |

Four planted faults (`tests/faults/`) are caught in run H: a copied diode in
the OV stack (ov_knee_low), a boost capacitor of a direct switch drawn ten
times too small (rci_gain, through the model), an inversion that ends one
cycle early (sequencer bench), and a missing implant merge in the drawn
detector (DRC of signoff/peakdet.toml).

The routed sequencer holds 306 cells (30 flip-flops, 75 taps, fill excluded)
with 2,272 um^2 of cells in a 6,061 um^2 core (flow bench, run H).

The plots below come from run H at tt (extracted detector). They are drawn
by `scripts/plot_harvest.py` (`make plots`). The model's curves against
amplitude are in `doc/plots/model_*.png` (`make model-plots`).

![harvest, RCI off](doc/plots/harvest_rci_off.png)
![harvest, RCI on](doc/plots/harvest_rci_on.png)

The peak detector is drawn by `layout/vibra_peakdet.py` (`make layout`,
92,781 um^2, picture by `make layout-plot`).

![drawn peak detector](doc/plots/peakdet_layout.png)

## Runs

| run | what | where |
|---|---|---|
| A | `.ci/run` in a clean clone with an empty HOME, first cut, ending in SIGNOFF OPEN | this machine, eight cores, 52 min 10 s |
| B | the same after comment and power-up window changes, beside the locked limits, ending in SIGNOFF OPEN | this machine, eight cores, about 61 min |
| C | `.ci/run` of commit fa7128c in a clean clone beside the locked limits, beside other work: SIGNOFF PASS for peakdet, SIGNOFF FAIL for vibra | this machine, eight cores, 102 min 51 s wall, 279 CPU min |
| D | `.ci/run` of commit 9b16444 in a clean clone with an empty HOME: SIGNOFF PASS for peakdet, SIGNOFF FAIL for vibra (detect bench operating point, vddl stalls, two pending rows met) | this machine, eight cores, 71 min 36 s wall, 508 CPU min |
| R | `signoff sim` of single benches after run D: detect (tt over 20 samples, ss_cold, ff_hot), warmstart (ss_cold), signoff/peakdet.toml, and the two locked harvest points at tt alone for their CPU time | this machine |
| F | `.ci/run` of commit d1b50b1 in a clean clone with an empty HOME, beside one other simulation: build, tests, SIGNOFF PASS for peakdet (faults 1 of 1), SIGNOFF FAIL for vibra on idle_current alone outside `signoff/pending` (the idle bench's charge floor was mended after it and the row met in a single run), faults 3 of 3, goals 2 of 2 | this machine, eight cores, 60 min 0 s wall, 335 CPU min |
| H | `.ci/run` of commit 495915d (the tracking-loop change of the detector) in a clean clone with an empty HOME, beside one other simulation for its first 25 minutes: build, 162 tests, SIGNOFF PASS for peakdet (faults 1 of 1), SIGNOFF OPEN for vibra (51 of 55 rows met, the four misses in `signoff/pending`), faults 3 of 3, goals 2 of 2 | this machine, eight cores, 38 min 57 s wall, 287 CPU min |
| J | `.ci/run` of commit 71ea3c9 (docs and a test after run H) in a clean clone with an empty HOME: 167 tests, SIGNOFF PASS for peakdet, SIGNOFF FAIL for vibra only because vddl_range_max_mismatch, met in all 5 samples, still stood in `signoff/pending` (taken out after); every other figure equal to run H | this machine, eight cores, 35 min 52 s wall, 270 CPU min |
| K | `.ci/run` of commit 45ca5e5 in a clean clone with an empty HOME: 167 tests, SIGNOFF PASS for peakdet (faults 1 of 1), SIGNOFF OPEN for vibra (52 of 55 rows met, the three misses in `signoff/pending`), faults 3 of 3, goals 2 of 2 | this machine, eight cores, 35 min 7 s wall, 264 CPU min |
| L | the project's CI of commit 2cf1beb (docs after run K), as its record shows: SIGNOFF FAIL for vibra, because 4 of the 5 vddl_range_max_mismatch samples passed the vddl bench's 5 minute time-out; 51 of 55 rows met, the other three misses those of run K, all in `signoff/pending` | the project's CI, 40 min 41 s |
| V | `signoff sim signoff/vibra.toml vddl` with the 15 minute time-out, every corner and sample of the bench (16 runs, 8 at a time), after run L: all rows met but vddl_range_min_mismatch (no figure in sample 1 at tt 2.2 V); three runs by hand of sample 1 at tt 3.6 V, 5.0 to 5.2 CPU min each, with equal figures | this machine, eight cores, 12 min 6 s wall, 84 CPU min |
| M | `.ci/run` of commit 39af304 (the 15 minute time-out of the vddl bench, notes) in a clean clone with an empty HOME: 167 tests, SIGNOFF PASS for peakdet (faults 1 of 1), SIGNOFF OPEN for vibra (52 of 55 rows met, the three misses in `signoff/pending`), faults 3 of 3, goals 2 of 2, exit 0; the vddl bench's 16 runs took 74 min of run time in all, the harvest bench's 24 runs 191 min | this machine, eight cores, 47 min 54 s wall, 366 CPU min |

The commits after run H change the pending list (the vddl corner rows, met
in run H, are out of it), the datasheet, its table, the model's document
with its plots (model bench at every corner after run H), the other plots
and this file, and add a test of the track bench's margin on ideal loops of
known margin (tests/test_track_bench.py). After run J the row
vddl_range_max_mismatch, met there, left the pending list. The datasheet's
table of rows comes from run K, whose figures equal run H's but for the
logic-rail mismatch rows.

After run L the vddl bench's time-out went from 5 to 15 minutes
(signoff/vibra.toml), because its runs take 5.0 to 5.2 CPU minutes alone;
the circuits are unchanged.

### Simulation cost

The table gives the CPU time of one harvest run at tt (schematic, extracted
detector), each run alone on its core of an otherwise idle eight-core
machine, against the budget of 4 CPU minutes.

| harvest point | first cut | run R |
|---|---|---|
| 2.0 V, RCI off, VST 2.7 V (efficiency) | 7 min 9 s | 5 min 36 s |
| 1.0 V, RCI on, VST 2.2 V (main function) | about 10 min | 8 min 9 s |

Both are over the budget, which stays open in `signoff/pending`
(harvest-cpu-time). The harvest deck was not timed alone again after the
sequencer change of run F or the detector change of run H. The harvest deck
runs with gear integration, KLU, bypass and reltol 5e-4; against a reltol
1e-4 reference at tt every locked point kept its counts, and efficiency and
power stayed within 0.13 points and 0.27 %. Of one 1.0 V RCI-on run, 60 % of
the time is spent loading the 731 device instances and 21 % factoring; about
a quarter of the 57,000 time points are rejected. vntol = 1e-5 saved 7 % and
was not taken.

Run M, of the last commit before this file's run notes, took 47 min 54 s
and 366 CPU minutes against the CI aim of 30 minutes (the hard limit is
120), run K 35 min 7 s and 264 CPU minutes, run J 35 min 52 s, run H 38 min
57 s and run F 60 min 0 s. Why run M took 100 CPU minutes more than run
K, with the same circuits and benches, was not found; the harvest-cpu-time
item of `signoff/pending` stands open.
The harvest runs are most of it. The model bench costs 71 to 80 CPU seconds
per corner, the sequencer flow about 100 s, and the four faults 109 s (run
F). On a machine with fewer cores CI takes longer in proportion.

## Set-up

The project needs `signoff`, the sign-off command installed on the machine,
with ngspice 45 (XSPICE and d_cosim), Icarus Verilog, Yosys with read_slang,
Magic, KLayout, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`,
and the sky130A kit under `$PDK_ROOT`. `signoff` is the judge of the project:
only a last line of `SIGNOFF PASS` is a sign-off, and `SIGNOFF OPEN` means
that all that failed stands in `signoff/pending`.

The main job builds the sequencer views and the drawn detector, installs
the Python packages of the measurement scripts, and runs the whole sign-off
on every configuration in `signoff/`:

    make signoff

The tests (the build, the sequencer bench and the measurement scripts) pass
with:

    make test

`make sim BENCH=harvest CORNER=tt` runs one bench at one corner while
working. `make flow` runs the sequencer through the stock OpenROAD flow
alone, `make plots` redraws the harvest plots of `doc/plots` from the last
sign-off run, and `make model-plots` runs the model bench at every corner
and redraws the model's curves.

## Documents

- `doc/datasheet.rst`: the datasheet, with every row at each corner.
- `doc/model.rst`: the behavioural model, its parameters and its agreement
  with the transistors.
- `doc/interfaces.rst`: ports, levels and bias distribution of the blocks.
- `doc/design_review.rst`: faults found in the plan and how each is covered.
- `doc/failures.rst`: design failures met, with cause and fix.
- `doc/crossings.rst`: block benches at the crossings of the operating range (`make crossings`), with misses.
