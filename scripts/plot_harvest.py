#!/usr/bin/env python3
#==============================================================================
# plot_harvest.py  harvest waveforms for the datasheet
#==============================================================================

"""Plots one harvest run: the piezo voltage over six half-waves, and one
conversion with the coil nodes. Usage: plot_harvest.py RUN_FOLDER TITLE OUT.png"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from vibra.harvest_figures import COLUMNS, conversion_starts  # noqa: E402
from vibra.waveform import read_table  # noqa: E402


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    table = read_table(Path(argv[1]) / "harvest.dat", COLUMNS)
    time = table["time"]
    piezo = table["v(p1)"] - table["v(p2)"]
    starts = conversion_starts(table)
    if len(starts) < 4:
        print("plot_harvest: fewer than four conversions in the run", file=sys.stderr)
        return 1

    figure, (whole, zoom) = plt.subplots(1, 2, figsize=(9, 3.2), dpi=80)
    whole.plot(1e3 * time, piezo, lw=0.8)
    whole.set_xlabel("time (ms)")
    whole.set_ylabel("V(P1) - V(P2) (V)")
    whole.grid(alpha=0.3)

    start = starts[3]
    window = (time > start - 10e-6) & (time < start + 160e-6)
    shown = 1e6 * (time[window] - start)
    zoom.plot(shown, piezo[window], lw=0.8, label="piezo")
    zoom.plot(shown, table["v(lx1)"][window], lw=0.8, label="LX1")
    zoom.plot(shown, table["v(lx2)"][window], lw=0.8, label="LX2")
    zoom.set_xlabel("time from BUSY (us)")
    zoom.set_ylabel("V")
    zoom.legend(fontsize=8)
    zoom.grid(alpha=0.3)

    figure.suptitle(argv[2], fontsize=10)
    figure.tight_layout()
    figure.savefig(argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
