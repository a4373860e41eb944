#==============================================================================
# waveform.py  reading ngspice wrdata tables
#==============================================================================

import math
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """A waveform file that is missing, empty or cannot be read."""


def read_table(path, needed):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")

    names = [name.lower() for name in lines[0]]
    if missing := [name for name in needed if name.lower() not in names]:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")

    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable sample ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise WaveformError(f"{path}: rows do not match the {len(names)} columns")
    if not np.all(np.isfinite(rows)):
        raise WaveformError(f"{path}: a sample is not a finite number")

    table = {name: rows[:, index] for index, name in enumerate(names)}
    time = table[names[0]]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    table["time"] = time
    return table


def rising_edges(time, value, threshold):
    """Times at which value rises through threshold (a number or a waveform), linearly interpolated."""
    margin = value - np.broadcast_to(threshold, value.shape)
    above = margin > 0
    index = np.nonzero(~above[:-1] & above[1:])[0]
    start, stop = margin[index], margin[index + 1]
    share = -start / (stop - start)
    return time[index] + share * (time[index + 1] - time[index])


def integral(time, value, start, stop):
    """Trapezoidal integral of value from start to stop, with interpolated ends."""
    if not (time[0] <= start < stop <= time[-1]):
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)))


def finite(value):
    return value is not None and math.isfinite(value)
