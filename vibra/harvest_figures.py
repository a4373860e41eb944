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

# The 22 uF storage reaches the bench's source through 0.5 ohm (11 us), so
# energy still on it when BUSY falls arrives within this time.
STORAGE_SETTLE = 100e-6

#------------------------------------------------------------------------------
# Extraction criteria
#------------------------------------------------------------------------------

# The piezo must end the conversion below this share of its peak, in the
# peak's own sense. With RCI on the NVC stops extraction at 1.3 to 1.7 V,
# which is 40 to 56 % of the 2.7 to 3.4 V peaks at 0.8 and 1.0 V, before the
# inversion takes it to the other sign. An unconverted piezo still holds over
# 90 % of its peak when BUSY falls, because in the 1.6 ms or less from the
# peak it follows the source down by under 0.18 VP0.
EMPTIED_SHARE = 0.75

# Least energy into storage over the conversion, as a share of 0.5 CP Vpk^2.
# Extraction down to the NVC level moves at least 69 % of the peak energy
# into the coil (a 56 % residual), and about 60 % or more of that reaches
# storage even at 0.8 V, so a good conversion delivers over 0.4. One that
# freewheels the coil energy delivers nothing, less what the core draws.
DELIVERED_SHARE = 0.2

COLUMNS = ["v(p1)", "v(p2)", "v(lx1)", "v(lx2)", "v(busy)", "v(vsrc)", "i(vstore)"]


def half_wave(number):
    """Start and end of half-wave number (from 1), centred on the source's extremum.

    The bench starts the source at its trough with the piezo empty, so half-wave
    n peaks near n half-periods and its conversion follows just after.
    """
    period = 0.5 / SOURCE_HZ
    return (number - 0.5) * period, (number + 0.5) * period


def half_wave_sense(number):
    """Sign of P1 - P2 at the peak of half-wave number.

    Odd half-waves peak with P1 high. The peak is searched in that sense only,
    because with RCI on the inverted residual and the fall after it can pass
    the peak's magnitude in the other sense before the window ends.
    """
    return 1.0 if number % 2 else -1.0


def conversion_starts(table):
    return rising_edges(table["time"], table["v(busy)"], 0.5 * table["v(vsrc)"])


def conversion_ends(table):
    return rising_edges(table["time"], -table["v(busy)"], -0.5 * table["v(vsrc)"])


def classify(table):
    """Per half-wave: its peak, its conversion and whether that extracted, and its false starts.

    The conversion of a half-wave is its first start from the peak on. Its
    residual left_v is the piezo voltage when BUSY falls, taken in the sense
    opposite to the peak, so that an inverted residual is positive.
    """
    time = table["time"]
    piezo = table["v(p1)"] - table["v(p2)"]
    power = table["v(vsrc)"] * table["i(vstore)"]
    starts = conversion_starts(table)
    ends = conversion_ends(table)
    waves = []
    for number in range(1, HALF_WAVES + 1):
        begin, end = half_wave(number)
        inside = (time >= begin) & (time <= end)
        if np.count_nonzero(inside) < 2:
            raise WaveformError(f"half-wave {number} holds no samples")
        sense = half_wave_sense(number)
        peak_index = np.argmax(np.where(inside, sense * piezo, -np.inf))
        peak_time, peak_volts = time[peak_index], sense * piezo[peak_index]
        own = [start for start in starts if begin <= start < end]
        after = [start for start in own if start >= peak_time - PEAK_TOLERANCE]
        false = len(own) - (1 if after else 0)

        left = None
        delivered = None
        extracted = False
        if after:
            start = after[0]
            finished = [stop for stop in ends if stop > start]
            if finished:
                stop = finished[0]
                left = -sense * float(np.interp(stop, time, piezo))
                later = [other for other in starts if other > start]
                settled = min([stop + STORAGE_SETTLE, time[-1]] + later[:1])
                delivered = integral(time, power, start, settled)
                peak_energy = 0.5 * PIEZO_CP * peak_volts ** 2
                emptied = -left < EMPTIED_SHARE * peak_volts
                extracted = emptied and delivered > DELIVERED_SHARE * peak_energy

        waves.append({"number": number, "peak_time": peak_time, "peak_v": peak_volts,
                      "extracted": extracted, "delivered_j": delivered, "false": false,
                      "left_v": left})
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
    """Least residual after a counted conversion, negative where it kept the peak's sign."""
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
