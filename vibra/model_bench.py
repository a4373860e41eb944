#==============================================================================
# model_bench.py  block decks, model parameters and model figures
#==============================================================================

import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from vibra import model, model_params
from vibra.waveform import WaveformError, read_table

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

# The conversion decks start at the piezo voltage of EXTRACT in the two rows:
# 3.7 V for 2.0 V with RCI off, 2.9 V for 1.0 V with RCI on. The TAIL deck
# runs with P2 high and the INVERT deck with P1 high, so that both direct
# pairs are measured.
FULL_DECK = {"vpk": 3.7, "rci": 0, "pol": 0}
RCI_DECK = {"vpk": 2.9, "rci": 1, "pol": 1}

# The rest deck ramps the storage in 100 us. From 1 ms on its mean current
# is within about 2 nA of the value it settles to.
REST_WINDOW = (1.0e-3, 1.5e-3)

GAIN_AMPLITUDE = 1.0
EFFICIENCY_AMPLITUDE = 2.0
NOISE_MOVE_PP = 0.5

# Devices that the kit gives negative noise may hold at most this share of a
# noise run's output before the run fails.
NEGATIVE_SHARE = 1e-3

# The noise decks bias the detector this far (in VR) before its static trip.
# Its first stage must follow the input there at the faster of the two rows,
# or the band that decides PEAK is narrower than the one measured.
DETECT_MARGIN = 15e-3

ERROR_LINE = re.compile(r"^\s*error\b|unable to open", re.IGNORECASE)
INCLUDE_ROOT = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)
RTL_IMAGE = re.compile(r"\$ROOT/(\S+?\.vvp)")


class BenchError(Exception):
    """A simulation that failed or a run that is not set up."""


@dataclass
class Run:
    folder: Path
    header: Path
    netlist: Path
    corner: str
    storage_v: float
    kit: Path


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER", "PDK_ROOT"]
    if missing := [name for name in names if not os.environ.get(name)]:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
    try:
        storage_v = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}") from None
    return Run(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
               Path(os.environ["SIGNOFF_NETLIST"]), os.environ["SIGNOFF_CORNER"], storage_v,
               Path(os.environ["PDK_ROOT"]))


#------------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------------

def localise(text, run, folder):
    """Project files inlined, kit paths set, and the RTL image linked into the run folder.

    ngspice lowercases the arguments of d_cosim, so the image is reached
    through a lowercase link beside the deck, as signoff does for its decks.
    """
    lines = []
    for line in text.splitlines():
        included = INCLUDE_ROOT.match(line)
        if included:
            lines.append(localise((ROOT / included.group(1)).read_text(), run, folder))
        else:
            lines.append(line.replace("$PDK_ROOT", str(run.kit)))
    text = "\n".join(lines)
    for image in sorted(set(RTL_IMAGE.findall(text))):
        target = ROOT / image
        if not target.is_file():
            raise BenchError(f"{target} is missing; run make build first")
        link = folder / target.name.lower()
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(target)
        text = text.replace(f"$ROOT/{image}", link.name)
    if "$ROOT" in text:
        raise BenchError("a deck names $ROOT outside an .include or an RTL image")
    return text


def compose(run, deck, values, folder):
    """The deck behind the corner's header and netlist, with its parameters set last."""
    title, body = (DECKS / deck).read_text().split("\n", 1)
    settings = " ".join(f"{name}={value}" for name, value in values.items())
    return "\n".join([title, f".include {run.header}", f".include {run.netlist}",
                      localise(body, run, folder), f".param vdd={run.storage_v} {settings}".rstrip(), ""])


def simulate(run, name, deck, values, table, columns):
    """Run one deck in its own folder and read the table it writes."""
    return read_table(execute(run, name, deck, values) / table, columns)


def execute(run, name, deck, values):
    """Run one deck in its own folder and return the folder."""
    folder = run.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(compose(run, deck, values, folder))
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    errors = [line.strip() for line in (folder / "run.log").read_text(errors="replace").splitlines()
              if ERROR_LINE.search(line)]
    if status != 0 or errors:
        raise BenchError(f"{name}: ngspice exit {status}" + (f", {errors[0]}" if errors else ""))
    return folder


def noise_run(folder, stem):
    """Input-referred noise of one .noise run of a noise deck, its devices checked."""
    share, devices = model_params.negative_noise(model_params.noise_parts(folder / f"{stem}_parts.txt"))
    if share > NEGATIVE_SHARE:
        raise BenchError(f"{folder.name}: {', '.join(devices)} make {share:.2g} of the {stem} run's noise "
                         "with a negative sign, so the figure reads low")
    values = model_params.comparator_noise(
        read_table(folder / f"{stem}_ac.dat", model_params.GAIN_COLUMNS),
        read_table(folder / f"{stem}_noise.dat", model_params.NOISE_COLUMNS))
    return values | {"negative_share": share, "negative_devices": devices}


def noise_decks(run, detect_drop_v):
    """Threshold noise of the detector and of ZCS from the two noise decks.

    The detector's is that of its comparator path at the decision and that
    of the hold when the charger lets go, which are independent.
    """
    folder = execute(run, "noise_detect", "noise_detect.sp", {"margin": DETECT_MARGIN})
    path, hold = noise_run(folder, "detect"), noise_run(folder, "hold")
    lag = lag_at_bias(path["corner_hz"], detect_drop_v)
    if lag > DETECT_MARGIN:
        raise BenchError(f"noise_detect: the first stage lags {1e3 * lag:.1f} mV behind the input at "
                         f"its bias point, {1e3 * DETECT_MARGIN:g} mV before the trip, so its band is "
                         "narrower there than when PEAK is decided")
    zcs = noise_run(execute(run, "noise_zcs", "noise_zcs.sp", {}), "zcs")
    return {"detect_noise_v": math.hypot(path["rms_v"], hold["rms_v"]), "zcs_noise_v": zcs["rms_v"],
            "detect_path": path, "detect_hold": hold, "zcs": zcs, "detect_lag_v": lag}


def lag_at_bias(corner_hz, detect_drop_v):
    """How far the input moves in one time constant of the detector path, at the faster row.

    At PEAK the source falls at VP0 w sin(theta) with cos(theta) = 1 - dV / VP0.
    """
    w = model.omega(model.Board())
    slope = max(amplitude * w * math.sin(model.detection_phase(amplitude, detect_drop_v))
                for amplitude in (GAIN_AMPLITUDE, EFFICIENCY_AMPLITUDE))
    return slope / (2 * math.pi * corner_hz)


def measure(run):
    """Model parameters of this corner and storage voltage from the four block decks."""
    full = model_params.convert_parameters(
        simulate(run, "convert_full", "convert.sp", FULL_DECK, "convert.dat", model_params.CONVERT_COLUMNS),
        rci=0, polarity=-1)
    rci = model_params.convert_parameters(
        simulate(run, "convert_rci", "convert.sp", RCI_DECK, "convert.dat", model_params.CONVERT_COLUMNS),
        rci=1, polarity=1)
    detect = model_params.detect_parameters(
        simulate(run, "detect", "detect.sp", {}, "detect.dat", model_params.DETECT_COLUMNS))
    idle = model_params.rest_current(
        simulate(run, "rest", "rest.sp", {}, "rest.dat", model_params.REST_COLUMNS), *REST_WINDOW)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    noise = noise_decks(run, detect["detect_drop_v"])
    ended = resource.getrusage(resource.RUSAGE_CHILDREN)
    noise["cpu_s"] = (ended.ru_utime + ended.ru_stime) - (started.ru_utime + started.ru_stime)

    def conversion(values, handover):
        names = [name for name in model.CONVERSION if name not in ("pair_ohm", "handover_s")]
        pair = values["pair_tail_ohm"] if "pair_tail_ohm" in values else values["pair_inv_ohm"]
        return model.Conversion(pair_ohm=pair, handover_s=values[handover],
                                **{name: values[name] for name in names})

    return model.Parameters(
        storage_v=run.storage_v,
        detect_drop_v=detect["detect_drop_v"],
        ov_knee_v=detect["ov_knee_v"],
        tail_stop_ohm=full["tail_stop_ohm"],
        inversion_k=rci["inversion_k"],
        idle_a=idle,
        load_v=tuple(detect["load_v"]),
        load_a=tuple(detect["load_a"]),
        full=conversion(full, "handover_tail_s"),
        rci=conversion(rci, "handover_extract_s"),
        detect_noise_v=noise["detect_noise_v"],
        zcs_noise_v=noise["zcs_noise_v"],
    ), {"full": full, "rci": rci, "noise": noise}


#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

def report(run, parameters, decks):
    """Parameters and cross-checks as plain lines, figures as name = value."""
    print(f"model, {run.corner}, storage {run.storage_v:g} V: parameters from the block decks "
          f"in {run.folder}")
    for name in model.MEASURED:
        print(f"  {name:<16s} {getattr(parameters, name):.6g}")
    for volts, amps in zip(parameters.load_v, parameters.load_a):
        print(f"  load at {volts:.2f} V   {1e9 * amps:.1f} nA")
    for section in ("full", "rci"):
        conversion = getattr(parameters, section)
        for name in model.CONVERSION:
            print(f"  {section}.{name:<14s} {getattr(conversion, name):.6g}")

    gain = model.rci_gain(parameters, GAIN_AMPLITUDE)
    rci_on = model.figures(parameters, GAIN_AMPLITUDE, rci=True)
    rci_off = model.figures(parameters, GAIN_AMPLITUDE, rci=False)
    efficiency = model.figures(parameters, EFFICIENCY_AMPLITUDE, rci=False)

    noise = decks["noise"]
    path, hold, zcs = noise["detect_path"], noise["detect_hold"], noise["zcs"]
    print("comparator noise, estimate from .noise (ngspice has no periodic noise analysis):")
    print(f"  detector {1e6 * parameters.detect_noise_v:8.1f} uV rms in VR: comparator path "
          f"{1e6 * path['rms_v']:.1f} uV over {path['bandwidth_hz']:.4g} Hz, hold "
          f"{1e6 * hold['rms_v']:.1f} uV over {hold['bandwidth_hz']:.4g} Hz")
    print(f"  ZCS      {1e6 * parameters.zcs_noise_v:8.2f} uV rms across MPA over "
          f"{zcs['bandwidth_hz']:.4g} Hz")
    print(f"  detector path: {path['corner_hz']:.4g} Hz corner, lags {1e3 * noise['detect_lag_v']:.1f} mV "
          f"at its bias point {1e3 * DETECT_MARGIN:g} mV before the trip")

    for label, values in (("detector path", path), ("hold", hold), ("ZCS", zcs)):
        if values["negative_devices"]:
            print(f"  {label}: the kit gives {', '.join(values['negative_devices'])} negative noise, "
                  f"at most {values['negative_share']:.1g} of the output, left in")

    slopes = model.threshold_sensitivity(parameters, EFFICIENCY_AMPLITUDE, rci=False)
    for name, label in (("detector_pp_per_mv", "detector"), ("zcs_pp_per_mv", "ZCS")):
        slope = abs(slopes[name])
        needed = NOISE_MOVE_PP / slope if slope > 0 else float("inf")
        print(f"  {label} threshold: {slopes[name]:+.4f} points per mV of efficiency at "
              f"{EFFICIENCY_AMPLITUDE:g} V, so {needed:.1f} mV rms would move it by {NOISE_MOVE_PP} point")

    noisy = model.noise_effect(parameters, EFFICIENCY_AMPLITUDE, rci=False)
    print(f"  efficiency at {EFFICIENCY_AMPLITUDE:g} V, RCI off, estimate from .noise: mean "
          f"{100 * (noisy['eta_mean'] - noisy['eta']):+.2e} points, spread {100 * noisy['eta_spread']:.2e} "
          "points rms")
    noisy_on = model.noise_effect(parameters, GAIN_AMPLITUDE, rci=True)
    noisy_off = model.noise_effect(parameters, GAIN_AMPLITUDE, rci=False)
    for label, values in (("on", noisy_on), ("off", noisy_off)):
        print(f"  output power at {GAIN_AMPLITUDE:g} V, RCI {label}, estimate from .noise: mean "
              f"{1e6 * (values['p_mean_w'] - values['p_out_w']):+.2e} uW, spread "
              f"{1e6 * values['p_spread_w']:.2e} uW rms")
    print(f"  RCI gain, estimate from .noise: mean "
          f"{noisy_on['p_mean_w'] / noisy_off['p_mean_w'] - gain:+.2e}; the figures below are nominal")

    piezo = 1e9 * rci_on["piezo_j"]
    print(f"  loss shares at {GAIN_AMPLITUDE:g} V, RCI on, of {piezo:.2f} nJ on the piezo at the peak:")
    for name, share in model.loss_shares(rci_on).items():
        print(f"    {name:<12s} {100 * share:6.2f} %")

    print(f"  peak {efficiency['peak_v']:.4f} V and EXTRACT at {efficiency['start_v']:.4f} V "
          f"at {EFFICIENCY_AMPLITUDE:g} V, RCI off")
    print(f"  peak {rci_on['peak_v']:.4f} V, inverted residual {rci_on['residual_v']:.4f} V "
          f"at {GAIN_AMPLITUDE:g} V, RCI on")
    print(f"  INVERT deck: k {decks['rci']['inversion_k']:.4f} from {decks['rci']['residual_v']:.4f} V")
    print(f"rci_gain = {gain:.6g}")
    print(f"eta_pct = {100 * efficiency['eta']:.6g}")
    print(f"p_rci_uw = {1e6 * rci_on['p_out_w']:.6g}")
    print(f"p_full_uw = {1e6 * rci_off['p_out_w']:.6g}")
    print(f"detect_noise_uv = {1e6 * parameters.detect_noise_v:.6g}")
    print(f"zcs_noise_uv = {1e6 * parameters.zcs_noise_v:.6g}")


def main():
    try:
        run = environment()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        parameters, decks = measure(run)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        path = run.folder / "model_params.toml"
        model.write_parameters(path, parameters, run.corner)
        parameters = model.read_parameters(path)
        report(run, parameters, decks)
        seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        print(f"block decks: {seconds:.1f} CPU seconds, of which the noise decks "
              f"{decks['noise']['cpu_s']:.1f}")
    except (BenchError, WaveformError, model.ModelError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
