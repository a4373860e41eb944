#==============================================================================
# harvest_case.py  synthetic harvest runs with known figures
#==============================================================================

import numpy as np

VDD = 2.7
CP = 47e-9
HALF = 1 / 120
STEP = 2e-6
COLUMNS = ["time", "v(p1)", "v(p2)", "v(lx1)", "v(lx2)", "v(busy)", "v(vsrc)", "i(vstore)"]


def build(peaks, share=0.75, delay=100e-6, lag=100e-6, extra_starts=(), skip=(), stuck=(),
          lx=(3.0, 3.0), left=(), end=None):
    """A run of six half-waves with a peak of peaks[k] volts on P1 (odd) or P2 (even).

    Each half-wave is converted by a 200 us busy pulse delay after its peak,
    unless its number is in skip. A conversion delivers share (one value, or
    one per half-wave) of 0.5 CP Vpk^2 into storage within 30 us, starting lag
    after BUSY rises. A conversion in stuck leaves the piezo charged and
    delivers nothing. extra_starts holds (number, offset, length) busy pulses
    relative to a peak. left[k] stays on the piezo after the conversion of
    half-wave k + 1, positive for the sign opposite to the peak (inverted) and
    negative for the peak's own sign. The run ends at end seconds, 6.5
    half-periods by default.
    """
    stop_time = 6.5 * HALF if end is None else end
    time = np.linspace(0.0, stop_time, int(round(stop_time / STEP)) + 1)
    shares = np.broadcast_to(share, (len(peaks),))
    piezo = np.zeros_like(time)
    busy = np.zeros_like(time)
    current = np.zeros_like(time)
    pulses = []

    for number, peak in enumerate(peaks, start=1):
        begin = (number - 0.5) * HALF
        peak_time = begin + HALF / 2
        converted = number not in skip
        emptied = converted and number not in stuck
        stop = peak_time + delay if emptied else begin + HALF
        inside = (time >= begin) & (time < stop)
        piezo[inside] = peak * np.sin(np.pi * (time[inside] - begin) / HALF)
        if number <= len(left) and emptied:
            rest = (time >= stop + 150e-6) & (time < begin + HALF)
            piezo[rest] = -left[number - 1]
        if converted:
            pulses.append((peak_time + delay, 200e-6))
        if emptied:
            energy = shares[number - 1] * 0.5 * CP * peak ** 2
            window = (time >= peak_time + delay + lag) & (time < peak_time + delay + lag + 30e-6)
            if np.any(window):
                current[window] = energy / (VDD * STEP * np.count_nonzero(window))
        for extra_number, offset, length in extra_starts:
            if extra_number == number:
                pulses.append((peak_time + offset, length))

    for start, length in pulses:
        busy[(time >= start) & (time < start + length)] = VDD

    odd = np.zeros_like(time, dtype=bool)
    for number in range(1, 7, 2):
        odd |= (time >= (number - 0.5) * HALF) & (time < (number + 0.5) * HALF)
    p1 = np.where(odd, piezo, 0.0)
    p2 = np.where(odd, 0.0, piezo)

    lx1 = np.zeros_like(time)
    lx2 = np.zeros_like(time)
    lx1[len(time) // 3] = lx[0]
    lx2[2 * len(time) // 3] = lx[1]
    return {"time": time, "v(p1)": p1, "v(p2)": p2, "v(lx1)": lx1, "v(lx2)": lx2,
            "v(busy)": busy, "v(vsrc)": np.full_like(time, VDD), "i(vstore)": current}


def write(table, path):
    rows = np.column_stack([table[name] for name in COLUMNS])
    with open(path, "w") as stream:
        stream.write(" ".join(COLUMNS) + "\n")
        np.savetxt(stream, rows, fmt="%.9e")
    return path
