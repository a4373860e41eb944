#==============================================================================
# harvest_figures.py  figures of the harvest bench
#==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from vibra.waveform import WaveformError, integral, read_table, rising_edges

#------------------------------------------------------------------------------
# Bench constants
#------------------------------------------------------------------------------

PIEZO_CP = 47e-9
SOURCE_HZ = 60.0
HALF_WAVES = 6
FIRST_COUNTED = 4
PEAK_TOLERANCE = 50e-6

COLUMNS = ["v(p1)", "v(p2)", "v(lx1)", "v(lx2)", "v(busy)", "v(vsrc)", "i(vstore)"]


def half_wave(number):
    """Start and end of half-wave number (from 1), centred on the source's extremum.

    The bench starts the source at its trough with the piezo empty, so half-wave
    n peaks near n half-periods and its conversion follows just after.
    """
    period = 0.5 / SOURCE_HZ
    return (number - 0.5) * period, (number + 0.5) * period


def conversion_starts(table):
    return rising_edges(table["time"], table["v(busy)"], 0.5 * table["v(vsrc)"])


def conversion_ends(table):
    return rising_edges(table["time"], -table["v(busy)"], -0.5 * table["v(vsrc)"])


def classify(table):
    """Per half-wave: its peak time and voltage, whether it was extracted, and its false starts."""
    time = table["time"]
    piezo = np.abs(table["v(p1)"] - table["v(p2)"])
    starts = conversion_starts(table)
    ends = conversion_ends(table)
    waves = []
    for number in range(1, HALF_WAVES + 1):
        begin, end = half_wave(number)
        inside = (time >= begin) & (time <= end)
        if np.count_nonzero(inside) < 2:
            raise WaveformError(f"half-wave {number} holds no samples")
        peak_index = np.argmax(np.where(inside, piezo, -1.0))
        peak_time, peak_volts = time[peak_index], piezo[peak_index]
        own = [start for start in starts if begin <= start < end]
        after = [start for start in own if start >= peak_time - PEAK_TOLERANCE]
        extracted = bool(after)
        false = len(own) - (1 if extracted else 0)
        left = None
        if extracted:
            finished = [stop for stop in ends if stop > after[0]]
            if finished:
                left = float(np.interp(finished[0], time, piezo))
        waves.append({"number": number, "peak_time": peak_time, "peak_v": peak_volts,
                      "extracted": extracted, "false": false, "left_v": left})
    return waves


def figures(table):
    waves = classify(table)
    counted = [wave for wave in waves if wave["number"] >= FIRST_COUNTED]
    begin, end = half_wave(FIRST_COUNTED)[0], half_wave(HALF_WAVES)[1]

    delivered = integral(table["time"], table["v(vsrc)"] * table["i(vstore)"], begin, end)
    piezo_energy = sum(0.5 * PIEZO_CP * wave["peak_v"] ** 2 for wave in counted)
    if piezo_energy <= 0:
        raise WaveformError("the piezo never left 0 V in the counted half-waves")

    return {
        "eta_pct": 100.0 * delivered / piezo_energy,
        "p_out_uw": 1e6 * delivered / (end - begin),
        "vp_max_v": float(np.max(np.abs(table["v(p1)"] - table["v(p2)"]))),
        "extractions": sum(wave["extracted"] for wave in counted),
        "false_detections": sum(wave["false"] for wave in waves if wave["number"] >= 2),
        "lx_max_v": float(max(np.max(table["v(lx1)"]), np.max(table["v(lx2)"]))),
        "e_out_nj": 1e9 * delivered,
        **left_on_piezo(counted),
    }


def left_on_piezo(counted):
    """Least piezo voltage left after a counted conversion: the inverted residual with RCI on."""
    left = [wave["left_v"] for wave in counted if wave["left_v"] is not None]
    return {"v_left_v": min(left)} if len(left) == len(counted) else {}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(read_table(folder / "harvest.dat", COLUMNS))
    except WaveformError as error:
        print(f"harvest_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
