# vibra-invert

vibra-invert is a nano-power interface in SKY130 between a piezoelectric
transducer and the storage node of a battery-less sensor node. It performs
synchronous electrical charge extraction (SECE) with residual charge inversion
(RCI): each peak of the rectified piezo voltage is moved through one external
coil into storage, and with RCI on the charge left on the piezo is rung back
through the same coil with the opposite sign, so that weak vibrations still
charge the storage node. The core runs from its storage node (2.2 to 3.6 V,
0 to 70 C) and idles at 250 nA or less.

## Block diagram

```
          P1 P2                                    LX1        LX2
            |                                       |  coil   |
   piezo ===+====+==================================+--(ext)--+
            |    |                                  |         |
        +---v----v---+   VR   +--------+   S    +---+---+ +---+---+
        | vibra_nvc  |--------| switch |--------| MNX1  | | MNX2  |
        | NVC, OV,   |   |    | drivers|        +-------+ +-------+
        | POL        |   |    | MA MB  |  direct pairs    | MPA   |--> VST
        +------------+   |    +---^----+                  +-------+
                         |        | enables                   |
                  +------v------+ |   +--------+  +--------+  |
                  |vibra_peakdet| |   |vibra_zvs|  |vibra_zcs|<-+
                  | filter, OTA,| |   +----+---+  +----+---+
                  | hold, comp  | |        |ZVS        |ZCS
                  +------+------+ |        |           |
                         |PEAK    |   +----v-----------v----+   +-----------+
                         +--------+-->|     vibra_iface     |<->| sequencer |
                                      | shifters, READY     |   | (VDDL, hd)|
   VST ---+------------+              +----------+----------+   +-----------+
          |            |                         |
   +------v-----+ +----v------+        +---------v--+
   | vibra_bias | | vibra_vddl|--VDDL->| logic rail |
   | 16 nA, BOOST| | 1.6 V     |        +------------+
   +------------+ +-----------+        vibra_bulksel: VHI = max(VST, VR), VWS
```

## Results

Figures come from the benches of `signoff/vibra.toml`, run by `signoff sim`
or `signoff run` on the schematic (every block as transistors, the sequencer
as RTL through d_cosim or as kit cells). No block is drawn yet, so no figure
comes from an extracted layout. Rows not yet met, and rows whose bench has not
run at every corner, are listed in `signoff/pending`.

| row | limit | figure | bench, corner | view |
|---|---|---|---|---|
| idle current, 2.7 V, 27 C | 250 nA | see below | idle, tt | schematic |

## Set-up

The project needs `signoff` (the sign-off command, installed on the machine)
with ngspice 45 (XSPICE and d_cosim), Icarus Verilog, Yosys with read_slang,
and the sky130A kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from
`signoff` is a sign-off; `SIGNOFF OPEN` means that all that failed stands in
`signoff/pending`.

The main job builds the sequencer views and runs the whole sign-off:

    make signoff

The tests (measurement scripts and the build) pass with:

    make test

`make sim BENCH=harvest CORNER=tt` runs one bench at one corner while working.
