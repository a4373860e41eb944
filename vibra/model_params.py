#==============================================================================
# model_params.py  model parameters from the block decks
#==============================================================================

import math
import re
from pathlib import Path

import numpy as np

from vibra.waveform import WaveformError, integral, rising_edges

PIEZO_CP = 47e-9
PIEZO_LEAK = 20e6

# The enables swing 0 to 1.6 V, and a state starts or ends where its enable
# crosses half of that.
ENABLE_LEVEL = 0.8

# MPA counts as open once its gate is within 1 V of VST, as in the ZCS
# turn-off bench.
GATE_OPEN_MARGIN = 1.0

# The storage current before a conversion is averaged over this window, which
# ends 1 us before EXTRACT, to take the blocks' own standing current out of
# the control charge.
QUIET_WINDOW = 20e-6

# Edges closer than this to a state boundary belong to the switching event.
SETTLE = 0.5e-6

# The load of the rectified node is read every LOAD_STEP of piezo voltage on
# the rise, each as the mean over LOAD_WINDOW about its crossing.
LOAD_FIRST = 0.5
LOAD_STEP = 0.25
LOAD_WINDOW = 100e-6

CONVERT_COLUMNS = ["v(p1)", "v(p2)", "v(vr)", "v(lx1)", "v(lx2)", "v(vst)", "v(zcs)",
                   "v(xsw.gpa)", "i(lcoil)", "i(vamc)", "i(vams)", "v(en_s)", "v(en_pa)",
                   "v(en_d1)", "v(en_d2)"]
DETECT_COLUMNS = ["v(p1)", "v(p2)", "v(vr)", "v(peak)", "v(ov)", "v(vst)", "i(vpz)"]
REST_COLUMNS = ["i(vstore)", "v(vst)", "v(busy)"]


#------------------------------------------------------------------------------
# Edges and weighted figures
#------------------------------------------------------------------------------

def first_edge(time, value, level, after=None, falling=False):
    """First time from `after` on at which value crosses level, rising or falling."""
    sign = -1.0 if falling else 1.0
    edges = rising_edges(time, sign * value, sign * level)
    if after is not None:
        edges = edges[edges >= after]
    if len(edges) == 0:
        sense = "falls" if falling else "rises"
        raise WaveformError(f"no edge where the signal {sense} through {level:g}"
                            + ("" if after is None else f" after {after:g} s"))
    return float(edges[0])


def at(time, value, instant):
    return float(np.interp(instant, time, value))


def weighted_resistance(time, drop, current, start, stop):
    """Resistance that dissipates the same energy as drop does, carrying current from start to stop."""
    heat = integral(time, drop * current, start, stop)
    square = integral(time, current * current, start, stop)
    if square <= 0:
        raise WaveformError(f"no current from {start:g} to {stop:g} s")
    return heat / square


#------------------------------------------------------------------------------
# One conversion through the power path
#------------------------------------------------------------------------------

def convert_parameters(table, rci, polarity):
    """Switch, comparator and control figures of one conversion (convert.sp).

    polarity is +1 with P1 high (direct pair D1) and -1 with P2 high (D2);
    rci selects INVERT (1) or TAIL (0) after EXTRACT.
    """
    time = table["time"]
    sense = 1.0 if polarity > 0 else -1.0
    high, low = ("v(p1)", "v(p2)") if sense > 0 else ("v(p2)", "v(p1)")
    piezo = table[high] - table[low]
    coil = table["i(lcoil)"]
    storage = table["v(vst)"]
    vst = float(storage[-1])
    pair = table["v(en_d1)"] if sense > 0 else table["v(en_d2)"]

    # State edges
    extract_on = first_edge(time, table["v(en_s)"], ENABLE_LEVEL)
    extract_off = first_edge(time, table["v(en_s)"], ENABLE_LEVEL, extract_on, falling=True)
    transfer_on = first_edge(time, table["v(en_pa)"], ENABLE_LEVEL, extract_off)
    transfer_off = first_edge(time, table["v(en_pa)"], ENABLE_LEVEL, transfer_on, falling=True)
    zcs_edge = first_edge(time, table["v(zcs)"], vst / 2, transfer_on)
    opened = first_edge(time, table["v(xsw.gpa)"], vst - GATE_OPEN_MARGIN, transfer_off)
    emptied = first_edge(time, coil, 0.0, opened, falling=True)
    if not extract_on < extract_off <= transfer_on < transfer_off:
        raise WaveformError("the states of the conversion are out of order")
    if zcs_edge > transfer_off:
        raise WaveformError("MPA opened before ZCS rose")

    values = {"storage_v": vst, "start_v": at(time, piezo, extract_on - 0.1e-6)}

    # EXTRACT, through the NVC, S and MNX2
    # The NVC drop is both devices: P high to VR, and VSS to P low.
    values["nvc_on_ohm"] = weighted_resistance(
        time, table[high] - table["v(vr)"] - table[low], coil, extract_on, extract_off)
    values["s_on_ohm"] = weighted_resistance(
        time, table["v(vr)"] - table["v(lx1)"], coil, extract_on, extract_off)
    values["x2_on_ohm"] = weighted_resistance(time, table["v(lx2)"], coil, extract_on, extract_off)
    values["nvc_stop_v"] = at(time, piezo, extract_off)
    extract_end_a = at(time, coil, extract_off)

    # TAIL, or the hand-over from EXTRACT to TRANSFER
    if rci:
        values["handover_extract_s"] = handover_time(time, piezo, coil, extract_off, transfer_on)
    else:
        tail_off = first_edge(time, pair, ENABLE_LEVEL, extract_off, falling=True)
        tail_a = at(time, coil, tail_off)
        values["pair_tail_ohm"] = weighted_resistance(
            time, table[high] - table["v(lx1)"] + table["v(lx2)"] - table[low], coil,
            extract_off, tail_off)
        values["tail_stop_ohm"] = at(time, piezo, tail_off) / tail_a
        values["handover_tail_s"] = handover_time(time, piezo, coil, tail_off, transfer_on)

    # TRANSFER, through MNX1 and MPA
    values["x1_on_ohm"] = weighted_resistance(time, -table["v(lx1)"], coil, transfer_on, transfer_off)
    values["pa_on_ohm"] = weighted_resistance(
        time, table["v(lx2)"] - storage, coil, transfer_on, transfer_off)
    values["transfer_start_a"] = at(time, coil, transfer_on + SETTLE)
    values["extract_end_a"] = extract_end_a

    # ZCS edge, MPA opening and the body-diode tail
    values["zcs_trip_v"] = at(time, table["v(lx2)"] - storage, zcs_edge)
    values["zcs_delay_s"] = opened - zcs_edge
    values["zcs_off_a"] = at(time, coil, opened)
    tail_charge = integral(time, coil, opened, emptied)
    if tail_charge <= 0:
        raise WaveformError("no charge through the MPA body diode after ZCS")
    values["diode_v"] = integral(time, (table["v(lx2)"] - storage) * coil, opened, emptied) / tail_charge

    # INVERT through the same pair
    if rci:
        inverting = first_edge(time, pair, ENABLE_LEVEL, transfer_off)
        inverted = first_edge(time, pair, ENABLE_LEVEL, inverting, falling=True)
        before = at(time, piezo, inverting - 0.1e-6)
        after = at(time, piezo, inverted + 2e-6)
        if before <= 0:
            raise WaveformError("no residual on the piezo before INVERT")
        values["inversion_k"] = -after / before
        values["pair_inv_ohm"] = weighted_resistance(
            time, table[high] - table["v(lx1)"] + table["v(lx2)"] - table[low], coil,
            inverting, inverted)
        values["residual_v"] = before
        finished = inverted + 2e-6
    else:
        values["residual_v"] = at(time, piezo, emptied + 2e-6)
        finished = emptied + 2e-6

    values["control_c"] = control_charge(time, table, extract_on, transfer_on, emptied, finished)
    return values


def handover_time(time, piezo, coil, opened, closed):
    """Time that the coil current would take to move the piezo by its change across a hand-over."""
    current = at(time, coil, opened)
    if current <= 0:
        raise WaveformError("no coil current at the hand-over")
    step = at(time, piezo, closed + SETTLE) - at(time, piezo, opened)
    return PIEZO_CP * step / current


def control_charge(time, table, start, transfer_on, emptied, finished):
    """Storage charge of one conversion above the blocks' standing current.

    The switches' supply also returns the coil current through MPA and its
    body diode, which is added back over TRANSFER and the tail.
    """
    drawn = table["i(vamc)"] + table["i(vams)"]
    quiet_stop = start - 1e-6
    standing = integral(time, drawn, quiet_stop - QUIET_WINDOW, quiet_stop) / QUIET_WINDOW
    window_start = start - 1e-6
    total = integral(time, drawn, window_start, finished)
    returned = integral(time, table["i(lcoil)"], transfer_on, emptied)
    return total + returned - standing * (finished - window_start)


#------------------------------------------------------------------------------
# Peak detector and OV knee
#------------------------------------------------------------------------------

def detect_parameters(table):
    """Detector, OV knee and rectified-node load on one rise from an empty piezo (detect.sp).

    The detector's figure is the fall of the piezo below its maximum when
    PEAK rises. The load is the piezo current less the leak, at piezo
    voltages from LOAD_FIRST up in LOAD_STEP.
    """
    time = table["time"]
    piezo = table["v(p1)"] - table["v(p2)"]
    half = float(table["v(vst)"][-1]) / 2
    fired = first_edge(time, table["v(peak)"], half)
    knee = first_edge(time, table["v(ov)"], half)
    if knee > fired:
        raise WaveformError("OV rose after PEAK, so the knee was not reached on the rise")
    before = time <= fired
    highest = float(np.max(piezo[before]))

    load = -table["i(vpz)"] - piezo / PIEZO_LEAK
    levels = np.arange(LOAD_FIRST, highest - LOAD_STEP / 2, LOAD_STEP)
    if len(levels) < 2:
        raise WaveformError(f"the piezo rose to {highest:.3f} V only")
    currents = []
    for level in levels:
        crossing = first_edge(time, piezo, level)
        currents.append(integral(time, load, crossing - LOAD_WINDOW / 2, crossing + LOAD_WINDOW / 2)
                        / LOAD_WINDOW)
    return {
        "detect_drop_v": highest - at(time, piezo, fired),
        "ov_knee_v": at(time, table["v(vr)"], knee),
        "load_v": [float(level) for level in levels],
        "load_a": currents,
    }


#------------------------------------------------------------------------------
# Core at rest
#------------------------------------------------------------------------------

def rest_current(table, start, stop):
    """Mean storage current of the core at rest from start to stop (rest.sp)."""
    time = table["time"]
    if np.max(table["v(busy)"][(time >= start) & (time <= stop)]) > 0.5:
        raise WaveformError("the core started a conversion at rest")
    return -integral(time, table["i(vstore)"], start, stop) / (stop - start)


#------------------------------------------------------------------------------
# Comparator noise
#------------------------------------------------------------------------------

GAIN_COLUMNS = ["gain"]
NOISE_COLUMNS = ["inoise_spectrum", "onoise_spectrum"]

# The gain of the .noise run (output over input density) must match the
# .ac gain within this share wherever the response is above GAIN_FLOOR of
# its value at the lowest frequency.
GAIN_TOLERANCE = 0.02
GAIN_FLOOR = 1e-2

PART_LINE = re.compile(r"^\s*([io]noise_total\S*)\s*=\s*(\S+)\s*$")


def log_integral(frequency, density):
    """Integral of density over frequency, trapezoidal in log frequency."""
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise WaveformError("the frequencies must be positive and rising")
    weighted = density * frequency
    return float(np.sum(0.5 * (weighted[1:] + weighted[:-1]) * np.diff(np.log(frequency))))


def referred_noise(frequency, gain, input_density):
    """rms input-referred noise within the path's own band.

    The input density (V^2/Hz) is weighted by the response |H(f) / H(f0)|^2
    of the path from the input to the output of the noise run, f0 being the
    lowest frequency, so that the noise counts as far as the path passes it.
    The noise bandwidth is the integral of that weight.
    """
    frequency, gain, input_density = (np.asarray(values, dtype=float)
                                      for values in (frequency, gain, input_density))
    if not (len(frequency) == len(gain) == len(input_density)) or len(frequency) < 2:
        raise WaveformError("frequency, gain and density differ in length")
    if not np.all(np.isfinite(gain)) or not np.all(np.isfinite(input_density)):
        raise WaveformError("a gain or noise density is not a finite number")
    if np.any(gain <= 0):
        raise WaveformError("the gain is zero or negative")
    if np.any(input_density < 0) or not np.any(input_density > 0):
        raise WaveformError("the noise density is negative or nowhere above zero")
    weight = (gain / gain[0]) ** 2
    below = np.nonzero(gain < gain[0] / np.sqrt(2))[0]
    if len(below) == 0:
        raise WaveformError("the response never falls 3 dB, so its band is not in the run")
    upper = below[0]
    share = np.log(np.sqrt(2) * gain[upper - 1] / gain[0]) / np.log(gain[upper - 1] / gain[upper])
    corner = float(frequency[upper - 1] * (frequency[upper] / frequency[upper - 1]) ** share)
    return {
        "rms_v": float(np.sqrt(log_integral(frequency, input_density * weight))),
        "bandwidth_hz": log_integral(frequency, weight),
        "corner_hz": corner,
        "gain": float(gain[0]),
    }


def comparator_noise(ac, noise):
    """Input-referred noise of one noise run (noise table) over the band of its .ac run."""
    frequency = ac["time"]
    if len(noise["time"]) != len(frequency) or not np.allclose(noise["time"], frequency, rtol=1e-6):
        raise WaveformError("the .ac and .noise runs have different frequencies")
    gain = ac["gain"]
    inputs, outputs = noise["inoise_spectrum"], noise["onoise_spectrum"]
    if np.any(inputs <= 0) or np.any(outputs < 0):
        raise WaveformError("a noise density is zero or negative")
    passed = gain > GAIN_FLOOR * gain[0]
    own = np.sqrt(outputs[passed] / inputs[passed])
    if np.any(np.abs(own / gain[passed] - 1) > GAIN_TOLERANCE):
        raise WaveformError("the .noise gain differs from the .ac gain, so the runs do not "
                            "look at the same path")
    return referred_noise(frequency, gain, inputs)


def noise_parts(path):
    """Integrated noise of every device of a .noise run, by name; each must be a finite number."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such noise summary")
    parts = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        match = PART_LINE.match(line)
        if not match:
            raise WaveformError(f"{path}: unreadable line {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise WaveformError(f"{path}: {match.group(1)} is {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise WaveformError(f"{path}: {match.group(1)} is {match.group(2)}")
        parts[match.group(1)] = value
    if parts.get("onoise_total", 0.0) <= 0 or "inoise_total" not in parts:
        raise WaveformError(f"{path}: no noise totals, or no output noise")
    return parts


def negative_noise(parts):
    """Share of the output noise that devices give with a negative sign, and those devices.

    The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, which
    lowers the total unseen. Each negative term is counted, a device and its
    own components alike, so the share is an upper bound.
    """
    negative = {name: value for name, value in parts.items()
                if name.startswith("onoise_total") and value < 0}
    devices = sorted({name.split(".", 1)[1].rsplit(".msky130", 1)[0] for name in negative})
    return -sum(negative.values()) / parts["onoise_total"], devices
