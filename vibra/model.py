#==============================================================================
# model.py  behavioural model of vibra-invert, one half-wave at a time
#==============================================================================

import bisect
import math
import tomllib
from dataclasses import dataclass, field, fields, replace
from pathlib import Path


class ModelError(Exception):
    """A parameter file that is missing or garbled, or a case the model cannot settle."""


#------------------------------------------------------------------------------
# Parameters
#------------------------------------------------------------------------------

@dataclass(frozen=True)
class Board:
    """External parts of the bench models."""
    piezo_cp_f:     float = 47e-9
    piezo_ohm:      float = 10.0
    piezo_leak_ohm: float = 20e6
    coil_h:         float = 10e-3
    coil_ohm:       float = 23.0
    source_hz:      float = 60.0


@dataclass(frozen=True)
class Timing:
    """Sequencer states on the 1 MHz host clock."""
    wake_s:          float = 8e-6     # PEAK to EXTRACT: clock start, synchroniser, PARK and WAKE
    extract_bound_s: float = 42e-6    # EXTRACT timeout, INV_LEN / 2 + 8 cycles
    zcs_arm_s:       float = 1.5e-6   # TRANSFER to the arming of ZCS
    freewheel_s:     float = 6e-6     # ZCS to the end of FREEWHEEL
    invert_s:        float = 70e-6    # INV_LEN = 68 cycles between two open cycles


@dataclass(frozen=True)
class Conversion:
    """Figures of one conversion deck, energy-weighted over their state."""
    nvc_on_ohm:  float    # both NVC devices in EXTRACT
    s_on_ohm:    float    # S in EXTRACT
    x2_on_ohm:   float    # MNX2 in EXTRACT
    nvc_stop_v:  float    # piezo voltage at which ZVS ends EXTRACT
    pair_ohm:    float    # direct pair, in TAIL or INVERT
    handover_s:  float    # coil current into the piezo while EXTRACT or TAIL hands over
    x1_on_ohm:   float    # MNX1 in TRANSFER
    pa_on_ohm:   float    # MPA in TRANSFER
    zcs_trip_v:  float    # drop across MPA at the ZCS edge
    zcs_delay_s: float    # ZCS edge to MPA open
    diode_v:     float    # MPA body diode after turn-off
    control_c:   float    # storage charge of the conversion above the standing current


@dataclass(frozen=True)
class Parameters:
    """One corner at one storage voltage; full holds the TAIL deck, rci the INVERT deck."""
    storage_v:      float
    detect_drop_v:  float            # fall below the half-wave maximum at PEAK
    ov_knee_v:      float            # VR at which OV rises
    tail_stop_ohm:  float            # ZVS ends TAIL at this resistance times the coil current
    inversion_k:    float            # -v_after / v_before of INVERT
    idle_a:         float            # storage current at rest
    load_v:         tuple            # piezo voltages at which the rectified node's load was read
    load_a:         tuple            # its load there, beyond the 20 Mohm leak
    full:           Conversion
    rci:            Conversion
    detect_noise_v: float = 0.0      # rms threshold noise of the detector, in piezo volts
    zcs_noise_v:    float = 0.0      # rms threshold noise of ZCS, across MPA
    board:          Board = field(default_factory=Board)
    timing:         Timing = field(default_factory=Timing)


TABLES = ["load_v", "load_a"]
MEASURED = [item.name for item in fields(Parameters)
            if item.name not in ["full", "rci", "board", "timing"] + TABLES]
CONVERSION = [item.name for item in fields(Conversion)]
NOISE = ["detect_noise_v", "zcs_noise_v"]


def read_parameters(path):
    """Parameters from a file written by write_parameters; anything missing or extra is an error."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"{path}: {error}") from None

    def number(value, name, where):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{path}: {name} in {where} is missing or not a finite number")
        return float(value)

    def numbers(table, names, allowed, where):
        if not isinstance(table, dict):
            raise ModelError(f"{path}: no {where}")
        if extra := sorted(set(table) - set(names) - set(allowed)):
            raise ModelError(f"{path}: unknown {', '.join(extra)} in {where}")
        return {name: number(table.get(name), name, where) for name in names}

    top = numbers(data, MEASURED, ["corner", "full", "rci"] + TABLES, "the top table")
    tables = {}
    for name in TABLES:
        values = data.get(name)
        if not isinstance(values, list) or len(values) < 2:
            raise ModelError(f"{path}: {name} is missing or holds fewer than two values")
        tables[name] = tuple(number(value, name, "the top table") for value in values)
    if len(tables["load_v"]) != len(tables["load_a"]) or any(
            high <= low for low, high in zip(tables["load_v"], tables["load_v"][1:])):
        raise ModelError(f"{path}: load_v must rise and match load_a in length")
    if bad := [name for name in NOISE if top[name] <= 0]:
        raise ModelError(f"{path}: {', '.join(bad)} must be a positive rms noise")
    full = Conversion(**numbers(data.get("full"), CONVERSION, (), "table [full]"))
    rci = Conversion(**numbers(data.get("rci"), CONVERSION, (), "table [rci]"))
    return Parameters(**top, **tables, full=full, rci=rci)


def write_parameters(path, parameters, corner):
    lines = ["# Model parameters from the block decks of benches/model, written by vibra/model_bench.py",
             f'corner         = "{corner}"']
    lines += [f"{name:<15s}= {getattr(parameters, name):.9g}" for name in MEASURED]
    lines += [f"{name:<15s}= [" + ", ".join(f"{value:.6g}" for value in getattr(parameters, name)) + "]"
              for name in TABLES]
    for section in ("full", "rci"):
        conversion = getattr(parameters, section)
        lines += ["", f"[{section}]"]
        lines += [f"{name:<12s}= {getattr(conversion, name):.9g}" for name in CONVERSION]
    Path(path).write_text("\n".join(lines) + "\n")


#------------------------------------------------------------------------------
# Piezo between conversions
#------------------------------------------------------------------------------

RISE_STEPS = 400


def omega(board):
    return 2 * math.pi * board.source_hz


def load_current(parameters, volts):
    """Current that the rectified node draws from the piezo, beyond the leak, at volts."""
    levels, currents = parameters.load_v, parameters.load_a
    if volts <= levels[0]:
        return currents[0] * max(volts, 0.0) / levels[0]
    if volts >= levels[-1]:
        return currents[-1]
    upper = bisect.bisect_right(levels, volts)
    share = (volts - levels[upper - 1]) / (levels[upper] - levels[upper - 1])
    return currents[upper - 1] + share * (currents[upper] - currents[upper - 1])


def rise(parameters, amplitude_v, residual_v, released_rad, end_rad=math.pi):
    """Open piezo from its release to end_rad, as (phase, volts) pairs.

    Phases run from the previous maximum of the source, -VP0 cos(phase), and
    the piezo held residual_v at released_rad. It follows the source less
    what the 20 Mohm leak and the rectified node draw.
    """
    board = parameters.board
    scale = 1 / (omega(board) * board.piezo_cp_f)

    def slope(phase, volts):
        return (amplitude_v * math.sin(phase)
                - scale * (volts / board.piezo_leak_ohm + load_current(parameters, volts)))

    steps = max(8, int(RISE_STEPS * (end_rad - released_rad) / math.pi))
    width = (end_rad - released_rad) / steps
    phase, volts = released_rad, residual_v
    trace = [(phase, volts)]
    for _ in range(steps):
        k1 = slope(phase, volts)
        k2 = slope(phase + width / 2, volts + width * k1 / 2)
        k3 = slope(phase + width / 2, volts + width * k2 / 2)
        k4 = slope(phase + width, volts + width * k3)
        volts += width * (k1 + 2 * k2 + 2 * k3 + k4) / 6
        phase += width
        trace.append((phase, volts))
    return trace


def crossing(trace, level_v):
    """First phase of the trace at level_v on the way up, or None."""
    for (phase, volts), (next_phase, next_volts) in zip(trace, trace[1:]):
        if volts < level_v <= next_volts:
            return phase + (next_phase - phase) * (level_v - volts) / (next_volts - volts)
    return None


def detection_phase(amplitude_v, drop_v):
    """Phase after the maximum at which the source has fallen by drop_v."""
    return math.acos(max(-1.0, 1.0 - drop_v / amplitude_v))


#------------------------------------------------------------------------------
# Resonant discharge of the piezo through the coil
#------------------------------------------------------------------------------

def ring_state(board, ohm, volts, amps, seconds):
    """Series RLC of CP and the coil, from volts on CP and amps out of it, after seconds."""
    capacitance, inductance = board.piezo_cp_f, board.coil_h
    alpha = ohm / (2 * inductance)
    squared = 1 / (inductance * capacitance) - alpha ** 2
    if squared <= 0:
        raise ModelError(f"{ohm:.1f} ohm damps the piezo and coil past critical")
    damped = math.sqrt(squared)
    decay = math.exp(-alpha * seconds)
    cos, sin = math.cos(damped * seconds), math.sin(damped * seconds)
    v = decay * (volts * cos + (alpha * volts - amps / capacitance) * sin / damped)
    i = decay * (amps * cos + (volts / inductance - alpha * amps) * sin / damped)
    return v, i


def ring(board, ohm, volts, amps, stop_v, stop_ohm=0.0):
    """Discharge until v falls to stop_v + stop_ohm * i, or the current ends.

    Returns the voltage, current and time at the stop.
    """
    def stopped(seconds):
        v, i = ring_state(board, ohm, volts, amps, seconds)
        return i <= 0 or v <= stop_v + stop_ohm * i

    half_period = math.pi * math.sqrt(board.coil_h * board.piezo_cp_f)
    steps = 400
    previous = 0.0
    for step in range(1, steps + 1):
        seconds = half_period * step / steps
        if stopped(seconds):
            break
        previous = seconds
    else:
        raise ModelError("the discharge never stopped within half a period")

    low, high = previous, seconds
    for _ in range(50):
        middle = 0.5 * (low + high)
        if stopped(middle):
            high = middle
        else:
            low = middle
    v, i = ring_state(board, ohm, volts, amps, high)
    return v, max(i, 0.0), high


def extraction_ohm(board, conversion):
    return (board.piezo_ohm + board.coil_ohm + conversion.nvc_on_ohm
            + conversion.s_on_ohm + conversion.x2_on_ohm)


def tail_ohm(board, conversion):
    return board.piezo_ohm + board.coil_ohm + conversion.pair_ohm


def handover(board, volts, amps, seconds):
    """The coil charges the piezo for seconds while the path changes, losslessly."""
    raised = volts + amps * seconds / board.piezo_cp_f
    left = amps ** 2 - board.piezo_cp_f * (raised ** 2 - volts ** 2) / board.coil_h
    return raised, math.sqrt(max(left, 0.0))


#------------------------------------------------------------------------------
# Transfer into storage
#------------------------------------------------------------------------------

def relax(x):
    """(1 - exp(-x)) / x, which is 1 at x = 0."""
    return -math.expm1(-x) / x if x > 1e-9 else 1 - x / 2


def transfer(board, timing, conversion, storage_v, amps):
    """Coil into storage through MNX1 and MPA until MPA opens after the ZCS edge.

    With R the coil and both switches and tau = L / R, the current falls as
    i(t) = i0 exp(-t / tau) - (VST / R)(1 - exp(-t / tau)), written below
    so that R may be zero, and the storage takes VST times its integral.
    ZCS trips where the drop across MPA reaches its threshold, not before
    the comparator is armed, and MPA opens zcs_delay_s later. Returns the energy into storage, the time and
    the current at turn-off.
    """
    ohm = board.coil_ohm + conversion.x1_on_ohm + conversion.pa_on_ohm
    rate = ohm / board.coil_h
    slope = storage_v / board.coil_h

    def current(seconds):
        return amps * math.exp(-rate * seconds) - slope * seconds * relax(rate * seconds)

    def charge(seconds):
        x = rate * seconds
        rest = (1 - relax(x)) / x if x > 1e-9 else 0.5
        return amps * seconds * relax(x) - slope * seconds ** 2 * rest

    trip_a = conversion.zcs_trip_v / conversion.pa_on_ohm if conversion.pa_on_ohm > 0 else 0.0
    if current(timing.zcs_arm_s) <= trip_a:
        tripped = timing.zcs_arm_s
    else:
        scale = rate * trip_a + slope
        growth = rate * (amps - trip_a) / scale
        tripped = (amps - trip_a) / scale * (math.log1p(growth) / growth if growth > 1e-12 else 1.0)
    opened = tripped + conversion.zcs_delay_s
    return storage_v * charge(opened), opened, current(opened)


def body_diode(board, conversion, storage_v, amps):
    """Energy into storage from the current left when MPA opens.

    A forward current finishes through the MPA body diode into storage; a
    reverse one was drawn from storage and is lost in FREEWHEEL.
    """
    if amps <= 0:
        return 0.0
    charge = board.coil_h * amps ** 2 / (2 * (storage_v + conversion.diode_v))
    return storage_v * charge


#------------------------------------------------------------------------------
# One conversion
#------------------------------------------------------------------------------

@dataclass
class Result:
    """One conversion: energy into storage, piezo left in the peak's sense, time to release."""
    energy_j:   float
    left_v:     float
    release_s:  float
    losses:     dict


def conversion_step(parameters, start_v, tail_mode):
    """EXTRACT from start_v, then TAIL or INVERT, with the transfer into storage.

    A conversion with TAIL (RCI off, or started by OV) takes the full deck's
    figures and one with INVERT the rci deck's.
    """
    board, timing = parameters.board, parameters.timing
    deck = parameters.full if tail_mode else parameters.rci
    storage_v = parameters.storage_v
    cp, coil = board.piezo_cp_f, board.coil_h
    losses = {}

    # No ZVS below the NVC level, so EXTRACT times out and the piezo keeps
    # its charge, to be inverted with RCI on.
    if start_v <= deck.nvc_stop_v:
        lost = control_loss(deck, storage_v)
        if tail_mode:
            return Result(-storage_v * deck.control_c, start_v, 0.0, lost)
        left_v = -parameters.inversion_k * start_v
        losses["inversion"] = 0.5 * cp * (start_v ** 2 - left_v ** 2)
        release_s = timing.extract_bound_s + timing.freewheel_s + timing.invert_s
        return Result(-storage_v * deck.control_c, left_v, release_s, losses | lost)

    # EXTRACT through the NVC
    volts, amps, extract_s = ring(board, extraction_ohm(board, deck), start_v, 0.0, deck.nvc_stop_v)
    losses["extraction"] = 0.5 * cp * (start_v ** 2 - volts ** 2) - 0.5 * coil * amps ** 2
    elapsed = extract_s

    # TAIL through the direct pair
    if tail_mode:
        before = 0.5 * cp * volts ** 2 + 0.5 * coil * amps ** 2
        volts, amps, tail_s = ring(board, tail_ohm(board, deck), volts, amps, 0.0, parameters.tail_stop_ohm)
        losses["tail"] = before - 0.5 * cp * volts ** 2 - 0.5 * coil * amps ** 2
        elapsed += tail_s

    volts, amps = handover(board, volts, amps, deck.handover_s)
    release_s = elapsed

    # TRANSFER and the body-diode tail
    stored, transfer_s, off_a = transfer(board, timing, deck, storage_v, amps)
    diode = body_diode(board, deck, storage_v, off_a)
    losses["transfer"] = 0.5 * coil * (amps ** 2 - off_a ** 2) - stored
    losses["zcs"] = 0.5 * coil * off_a ** 2 - diode
    energy = stored + diode - storage_v * deck.control_c

    # INVERT through the same pair
    if not tail_mode:
        inverted = -parameters.inversion_k * volts
        losses["inversion"] = 0.5 * cp * (volts ** 2 - inverted ** 2)
        volts = inverted
        release_s = elapsed + transfer_s + timing.freewheel_s + timing.invert_s

    return Result(energy, volts, release_s, losses | control_loss(deck, storage_v))


def control_loss(deck, storage_v):
    return {"control": storage_v * deck.control_c}


#------------------------------------------------------------------------------
# One half-wave
#------------------------------------------------------------------------------

@dataclass
class HalfWave:
    """Energies of one half-wave and the state it leaves for the next."""
    peak_v:      float
    start_v:     float
    energy_j:    float
    residual_v:  float
    released_rad: float
    conversions: int
    losses:      dict


def half_wave(parameters, amplitude_v, rci, residual_v, released_rad):
    """The half-wave from the previous release to this one's.

    residual_v is the piezo voltage at the release, positive where it helps
    this half-wave, and released_rad the source phase after the previous
    maximum. With RCI on, a rise through the OV knee starts a conversion with
    TAIL at once, and the detector may then convert what the rest of the rise
    brings.
    """
    board, timing = parameters.board, parameters.timing
    w = omega(board)
    trace = rise(parameters, amplitude_v, residual_v, released_rad)
    peak_v = max(volts for _, volts in trace)
    drop_phase = detection_phase(amplitude_v, parameters.detect_drop_v)
    energy, losses, conversions = 0.0, {}, 0

    def add(result):
        nonlocal energy, conversions
        energy += result.energy_j
        for name, value in result.losses.items():
            losses[name] = losses.get(name, 0.0) + value
        conversions += 1

    def on_peak(highest_v):
        start = math.pi + drop_phase + w * timing.wake_s
        return start, highest_v - amplitude_v * (1 - math.cos(start - math.pi))

    knee = crossing(trace, parameters.ov_knee_v) if rci else None
    if knee is not None:
        # OV
        start = knee + w * timing.wake_s
        start_v = parameters.ov_knee_v + amplitude_v * (math.cos(knee) - math.cos(start))
        result = conversion_step(parameters, start_v, tail_mode=True)
        add(result)
        released = start + w * result.release_s
        left_v = result.left_v
        peak_v = start_v
        if released < math.pi:
            second_v = rise(parameters, amplitude_v, left_v, released)[-1][1]
            peak_v = max(peak_v, second_v)
            if second_v > parameters.rci.nvc_stop_v and second_v - left_v > parameters.detect_drop_v:
                # PEAK on the rest of the rise, once VR follows the piezo again
                start, start_v = on_peak(second_v)
                result = conversion_step(parameters, start_v, tail_mode=False)
                add(result)
                released = start + w * result.release_s
                left_v = result.left_v
    else:
        # PEAK
        start, start_v = on_peak(peak_v)
        losses["detection"] = 0.5 * board.piezo_cp_f * (peak_v ** 2 - start_v ** 2)
        result = conversion_step(parameters, start_v, tail_mode=not rci)
        add(result)
        released = start + w * result.release_s
        left_v = result.left_v

    idle = parameters.storage_v * parameters.idle_a / (2 * board.source_hz)
    losses["idle"] = idle
    return HalfWave(peak_v, start_v, energy - idle, -left_v, released - math.pi, conversions, losses)


#------------------------------------------------------------------------------
# Steady state
#------------------------------------------------------------------------------

def steady_state(parameters, amplitude_v, rci, strict=True, limit=400, tolerance=1e-7):
    """Half-waves from an empty piezo until they repeat with a period of up to four.

    Returns the half-waves of the last period. Where OV and PEAK take turns
    without settling, strict raises, and otherwise the last 64 half-waves
    stand for the average.
    """
    waves = []
    residual_v, released_rad = 0.0, 0.0
    for _ in range(limit):
        wave = half_wave(parameters, amplitude_v, rci, residual_v, released_rad)
        waves.append(wave)
        residual_v, released_rad = wave.residual_v, wave.released_rad
        for period in (1, 2, 3, 4):
            if len(waves) > 2 * period and all(
                    abs(waves[-1 - k].residual_v - waves[-1 - k - period].residual_v) < tolerance
                    and abs(waves[-1 - k].released_rad - waves[-1 - k - period].released_rad) < tolerance
                    for k in range(period)):
                return waves[-period:]
    if strict:
        raise ModelError(f"no steady state within {limit} half-waves at {amplitude_v:g} V, "
                         f"RCI {'on' if rci else 'off'}")
    return waves[-64:]


def figures(parameters, amplitude_v, rci, strict=True):
    """Power into storage and efficiency in steady state, as the harvest bench defines them.

    The efficiency is the net energy into storage over 0.5 CP Vpk^2 summed
    over the half-waves, with Vpk the largest piezo voltage of each.
    """
    waves = steady_state(parameters, amplitude_v, rci, strict)
    board = parameters.board
    energy = sum(wave.energy_j for wave in waves) / len(waves)
    piezo = sum(0.5 * board.piezo_cp_f * wave.peak_v ** 2 for wave in waves) / len(waves)
    kept = sum(0.5 * board.piezo_cp_f * wave.residual_v ** 2 for wave in waves) / len(waves)
    losses = {}
    for wave in waves:
        for name, value in wave.losses.items():
            losses[name] = losses.get(name, 0.0) + value / len(waves)
    return {
        "p_out_w": energy * 2 * board.source_hz,
        "eta": energy / piezo,
        "peak_v": max(wave.peak_v for wave in waves),
        "start_v": waves[-1].start_v,
        "residual_v": waves[-1].residual_v,
        "energy_j": energy,
        "piezo_j": piezo,
        "kept_j": kept,
        "period": len(waves),
        "losses": losses,
    }


def rci_gain(parameters, amplitude_v=1.0):
    """Output power with RCI over output power with full extraction."""
    full = figures(parameters, amplitude_v, rci=False)["p_out_w"]
    if full <= 0:
        raise ModelError(f"no output power with RCI off at {amplitude_v:g} V, so no gain")
    return figures(parameters, amplitude_v, rci=True)["p_out_w"] / full


def loss_shares(values):
    """Shares of 0.5 CP Vpk^2 from figures(): each loss, what storage keeps, and what the piezo keeps.

    With RCI on, the piezo keeps the inverted residual into the next
    half-wave. The shares add up to one.
    """
    piezo = values["piezo_j"]
    if piezo <= 0:
        raise ModelError("no energy on the piezo at the peak")
    shares = {name: value / piezo for name, value in values["losses"].items()}
    shares["delivered"] = values["energy_j"] / piezo
    shares["kept"] = values["kept_j"] / piezo
    return shares


#------------------------------------------------------------------------------
# Comparator thresholds and noise
#------------------------------------------------------------------------------

def shifted(parameters, detector_v=0.0, zcs_v=0.0):
    """Parameters with the detector's drop and both ZCS thresholds moved."""
    return replace(parameters, detect_drop_v=parameters.detect_drop_v + detector_v,
                   full=replace(parameters.full, zcs_trip_v=parameters.full.zcs_trip_v + zcs_v),
                   rci=replace(parameters.rci, zcs_trip_v=parameters.rci.zcs_trip_v + zcs_v))


def threshold_sensitivity(parameters, amplitude_v, rci, step_v=1e-3):
    """Change of efficiency (points per mV) for a shift of the detector's and of the ZCS threshold."""
    base = figures(parameters, amplitude_v, rci)["eta"]
    scale = 100 / (1e3 * step_v)
    return {
        "detector_pp_per_mv": (figures(shifted(parameters, detector_v=step_v), amplitude_v, rci)["eta"]
                               - base) * scale,
        "zcs_pp_per_mv": (figures(shifted(parameters, zcs_v=step_v), amplitude_v, rci)["eta"]
                          - base) * scale,
    }


# Three-point Gauss-Hermite rule for a unit normal variable: nodes 0 and
# +-sqrt(3), weights 2/3 and 1/6
GAUSS_NODE = math.sqrt(3.0)
GAUSS_OUTER = 1 / 6

# figure, its mean and its spread over the noise
NOISE_FIGURES = (("eta", "eta_mean", "eta_spread"), ("p_out_w", "p_mean_w", "p_spread_w"))


def noise_effect(parameters, amplitude_v, rci):
    """Efficiency and output power averaged over the comparators' threshold noise.

    Each threshold is taken as normal about its nominal value with the rms
    noise of its .noise deck, and held through a steady state. The mean of
    a figure f is its Gaussian average by the three-point Gauss-Hermite
    rule, exact for an f of up to fifth degree in the threshold::

        mean - f(0) = (f(+sqrt(3) s) + f(-sqrt(3) s) - 2 f(0)) / 6,  about f'' s^2 / 2

    The first order averages out, so the mean moves by the curvature only.
    The spread is the rms change from one threshold draw to the next, f' s,
    from the same points. The two comparators' noises are independent, so
    their shifts and variances add.
    """
    base = figures(parameters, amplitude_v, rci)
    result = {"eta": base["eta"], "p_out_w": base["p_out_w"], "eta_mean": base["eta"],
              "p_mean_w": base["p_out_w"], "eta_spread": 0.0, "p_spread_w": 0.0}
    for name, noise in (("detector_v", parameters.detect_noise_v), ("zcs_v", parameters.zcs_noise_v)):
        if not math.isfinite(noise) or noise < 0:
            raise ModelError(f"comparator noise {noise!r} V is not a finite rms value")
        low = figures(shifted(parameters, **{name: -GAUSS_NODE * noise}), amplitude_v, rci)
        high = figures(shifted(parameters, **{name: GAUSS_NODE * noise}), amplitude_v, rci)
        for figure, mean, spread in NOISE_FIGURES:
            result[mean] += GAUSS_OUTER * (low[figure] + high[figure] - 2 * base[figure])
            result[spread] = math.hypot(result[spread], (high[figure] - low[figure]) / (2 * GAUSS_NODE))
    return result
