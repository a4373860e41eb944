#==============================================================================
# harvest_case.py  synthetic harvest runs with known figures
#==============================================================================

import numpy as np

VDD = 2.7
CP = 47e-9
HALF = 1 / 120
STEP = 2e-6
COLUMNS = ["time", "v(p1)", "v(p2)", "v(lx1)", "v(lx2)", "v(busy)", "v(vsrc)", "i(vstore)"]


def build(peaks, share=0.75, delay=100e-6, extra_starts=(), skip=(), lx=(3.0, 3.0), left=()):
    """A run of six half-waves with a peak of peaks[k] volts on P1 (odd) or P2 (even).

    Each half-wave is converted delay after its peak, unless its number is in
    skip, and each conversion delivers share of 0.5 CP Vpk^2 into storage.
    extra_starts holds (number, offset, length) busy pulses relative to a peak,
    and left[k] the voltage that stays on the piezo, with the other sign, after
    the conversion of half-wave k + 1.
    """
    time = np.linspace(0.0, 6.5 * HALF, int(round(6.5 * HALF / STEP)) + 1)
    piezo = np.zeros_like(time)
    busy = np.zeros_like(time)
    current = np.zeros_like(time)
    pulses = []

    for number, peak in enumerate(peaks, start=1):
        begin = (number - 0.5) * HALF
        peak_time = begin + HALF / 2
        stop = peak_time + delay if number not in skip else begin + HALF
        inside = (time >= begin) & (time < stop)
        piezo[inside] = peak * np.sin(np.pi * (time[inside] - begin) / HALF)
        if number <= len(left) and number not in skip:
            rest = (time >= stop + 150e-6) & (time < begin + HALF)
            piezo[rest] = -left[number - 1]
        if number not in skip:
            pulses.append((peak_time + delay, 200e-6))
            energy = share * 0.5 * CP * peak ** 2
            window = (time >= peak_time + delay + 100e-6) & (time < peak_time + delay + 130e-6)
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
