#==============================================================================
# model_case.py  synthetic block-deck tables with known figures
#==============================================================================

import numpy as np

VST = 2.7
CP = 47e-9
STEP = 1e-9
ON = 1.6

# Known figures of the synthetic conversion
NVC_HIGH = 4.0      # ohm, high terminal to VR
NVC_LOW = 2.0       # ohm, VSS to the low terminal
S_ON = 3.0
X2_ON = 5.0
PAIR_HIGH = 6.0
PAIR_LOW = 7.0
X1_ON = 2.0
PA_ON = 10.0
DIODE = 0.7
START_V = 3.7
NVC_STOP = 1.3
TAIL_STOP = 0.04
KICK = 0.07
STANDING = 80e-9
BOOST = 5e-6
PULSE = 1e-9

# State edges, seconds
EXTRACT = (25e-6, 50e-6)
TAIL = (50e-6, 60e-6)
ZCS_EDGE = 89.9e-6
OPENED = 90.0e-6
GATE_RISE = 0.1e-6
EMPTY = 92.0e-6
INVERT = (100e-6, 168e-6)
INVERTED = -1.12


def grid():
    return np.arange(0.0, 200e-6 + STEP / 2, STEP)


def step(time, start):
    """0 to 1 over one sample, through one half exactly at start."""
    return np.clip((time - start) / STEP + 0.5, 0.0, 1.0)


def coil_current(time, rci):
    """Sine through EXTRACT and TAIL, a linear fall through TRANSFER and the body-diode tail.

    A small reverse current follows, as the coil node rings after the tail.
    """
    peak = 7e-3
    current = np.zeros_like(time)
    handed = EXTRACT[1] if rci else TAIL[1]
    rising = (time >= EXTRACT[0]) & (time < handed)
    current[rising] = peak * np.sin(0.5 * np.pi * (time[rising] - EXTRACT[0]) / (handed - EXTRACT[0]))
    falling = (time >= handed) & (time < EMPTY)
    current[falling] = peak * (EMPTY - time[falling]) / (EMPTY - handed)
    current[(time >= EMPTY) & (time < 95e-6)] = -1e-6
    return current


def conversion(rci=False, polarity=1):
    """One conversion, P1 high for polarity 1 and P2 high for -1, with TAIL or INVERT."""
    time = grid()
    current = coil_current(time, rci)
    handed = EXTRACT[1] if rci else TAIL[1]
    kicked = time >= handed + 0.2e-6
    # Each state holds its own drops up to and including its last sample.
    extract = (time >= EXTRACT[0]) & (time <= EXTRACT[1] + STEP / 2)
    tail = (time > TAIL[0] + STEP / 2) & (time <= TAIL[1] + STEP / 2) & (not rci)
    transfer = (time > handed + STEP / 2) & (time <= OPENED + STEP / 2)
    diode = (time > OPENED + STEP / 2) & (time < EMPTY)
    returned = (time >= handed - STEP / 2) & (time < EMPTY)

    # Piezo, as the high terminal less the low one
    high = np.full_like(time, START_V)
    high[extract] = START_V + (NVC_STOP - START_V) * (time[extract] - EXTRACT[0]) / (EXTRACT[1] - EXTRACT[0])
    if rci:
        left = NVC_STOP + KICK
        high[time >= EXTRACT[1]] = NVC_STOP
        high[kicked] = left
        inverting = (time >= INVERT[0]) & (time < INVERT[1])
        high[inverting] = left + (INVERTED - left) * (time[inverting] - INVERT[0]) / (INVERT[1] - INVERT[0])
        high[time >= INVERT[1]] = INVERTED
    else:
        high[tail] = NVC_STOP + (TAIL_STOP - NVC_STOP) * (time[tail] - TAIL[0]) / (TAIL[1] - TAIL[0])
        high[time >= TAIL[1]] = TAIL_STOP
        high[kicked] = TAIL_STOP + KICK
    low = np.zeros_like(time)
    low[extract] = -NVC_LOW * current[extract]
    low[tail] = -0.01
    high = high + low

    # Rectified node and coil ends
    vr = np.where(extract, high - NVC_HIGH * current, 0.0)
    lx1 = np.zeros_like(time)
    lx2 = np.zeros_like(time)
    lx1[extract] = vr[extract] - S_ON * current[extract]
    lx2[extract] = X2_ON * current[extract]
    lx1[tail] = high[tail] - PAIR_HIGH * current[tail]
    lx2[tail] = low[tail] + PAIR_LOW * current[tail]
    lx1[transfer] = -X1_ON * current[transfer]
    lx2[transfer] = VST + PA_ON * current[transfer]
    lx2[diode] = VST + DIODE

    # Enables, ZCS and the MPA gate
    def enable(start, stop):
        return ON * (step(time, start) - step(time, stop))

    pair = enable(*TAIL) if not rci else enable(*INVERT)
    gate = np.clip((time - OPENED) / GATE_RISE, 0.0, 1.0) * VST
    gate[time < handed] = VST

    # Storage currents: a standing current, the boost while converting, one
    # pulse of gate charge, and the coil current returned through MPA.
    blocks = np.full_like(time, STANDING)
    blocks[(time >= EXTRACT[0]) & (time < OPENED)] += BOOST
    switches = np.zeros_like(time)
    pulse = (time >= 70e-6) & (time < 71e-6)
    switches[pulse] += PULSE / 1e-6
    switches[returned] -= current[returned]
    switches[np.argmin(np.abs(time - handed))] *= 0.5

    p1, p2 = (high, low) if polarity > 0 else (low, high)
    d1, d2 = (pair, np.zeros_like(time)) if polarity > 0 else (np.zeros_like(time), pair)
    if rci:
        # during INVERT the pair carries the current from the high terminal
        inverting = (time >= INVERT[0]) & (time < INVERT[1])
        current[inverting] = 2e-3 * np.sin(np.pi * (time[inverting] - INVERT[0]) / (INVERT[1] - INVERT[0]))
        lx1[inverting] = high[inverting] - PAIR_HIGH * current[inverting]
        lx2[inverting] = low[inverting] + PAIR_LOW * current[inverting]
        p1, p2 = (high, low) if polarity > 0 else (low, high)

    return {
        "time": time, "v(p1)": p1, "v(p2)": p2, "v(vr)": vr, "v(lx1)": lx1, "v(lx2)": lx2,
        "v(vst)": np.full_like(time, VST), "v(zcs)": VST * step(time, ZCS_EDGE),
        "v(xsw.gpa)": gate, "i(lcoil)": current, "i(vamc)": blocks, "i(vams)": switches,
        "v(en_s)": enable(*EXTRACT), "v(en_pa)": enable(handed, OPENED), "v(en_d1)": d1, "v(en_d2)": d2,
    }


def known(rci=False):
    """The figures that conversion() was built with."""
    time = grid()
    current = coil_current(time, rci)
    handed = EXTRACT[1] if rci else TAIL[1]
    at = lambda instant: float(np.interp(instant, time, current))
    figures = {
        "nvc_on_ohm": NVC_HIGH + NVC_LOW, "s_on_ohm": S_ON, "x2_on_ohm": X2_ON,
        "nvc_stop_v": NVC_STOP, "x1_on_ohm": X1_ON, "pa_on_ohm": PA_ON,
        "zcs_trip_v": PA_ON * at(ZCS_EDGE), "zcs_delay_s": OPENED + GATE_RISE * (VST - 1) / VST - ZCS_EDGE,
        "diode_v": DIODE, "control_c": BOOST * (OPENED - EXTRACT[0]) + PULSE,
    }
    if rci:
        figures["handover_extract_s"] = CP * KICK / at(handed)
        figures["inversion_k"] = -INVERTED / (NVC_STOP + KICK)
        figures["pair_inv_ohm"] = PAIR_HIGH + PAIR_LOW
    else:
        figures["pair_tail_ohm"] = PAIR_HIGH + PAIR_LOW
        figures["tail_stop_ohm"] = TAIL_STOP / at(handed)
        figures["handover_tail_s"] = CP * KICK / at(handed)
    return figures


def detection(amplitude=2.5, drop=0.08, knee=4.5, loads=(20e-9, 300e-9), vst=VST):
    """One rise from an empty piezo; PEAK fires drop below the maximum, OV at knee on VR.

    The rectified node draws loads[0] below VST and loads[1] above it.
    """
    omega = 2 * np.pi * 60
    time = np.arange(0.0, 9.6e-3, 2e-6)
    piezo = amplitude * (1 - np.cos(omega * time))
    fired = np.pi / omega + np.arccos(1 - drop / amplitude) / omega
    rising = time < np.pi / omega
    knee_time = np.interp(knee, piezo[rising], time[rising])
    load = np.where(piezo > vst, loads[1], loads[0])
    return {
        "time": time, "v(p1)": piezo, "v(p2)": np.zeros_like(time), "v(vr)": piezo,
        "v(peak)": np.where(time >= fired, vst, 0.0), "v(ov)": np.where(time >= knee_time, vst, 0.0),
        "v(vst)": np.full_like(time, vst), "i(vpz)": -(piezo / 20e6 + load),
    }


def write(table, path):
    names = ["time"] + [name for name in table if name != "time"]
    rows = np.column_stack([table[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, rows, fmt="%.12e")
    return path
