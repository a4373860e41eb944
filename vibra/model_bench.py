#==============================================================================
# model_bench.py  block decks, model parameters and model figures
#==============================================================================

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
    return read_table(folder / table, columns)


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
    ), {"full": full, "rci": rci}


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

    slopes = model.threshold_sensitivity(parameters, EFFICIENCY_AMPLITUDE, rci=False)
    print("comparator noise: not included (no .noise estimate is run, and ngspice has no periodic "
          "noise analysis)")
    for name, label in (("detector_pp_per_mv", "detector"), ("zcs_pp_per_mv", "ZCS")):
        slope = abs(slopes[name])
        needed = NOISE_MOVE_PP / slope if slope > 0 else float("inf")
        print(f"  {label} threshold: {slopes[name]:+.4f} points per mV of efficiency at "
              f"{EFFICIENCY_AMPLITUDE:g} V, so {needed:.1f} mV rms would move it by {NOISE_MOVE_PP} point")

    print(f"  peak {efficiency['peak_v']:.4f} V and EXTRACT at {efficiency['start_v']:.4f} V "
          f"at {EFFICIENCY_AMPLITUDE:g} V, RCI off")
    print(f"  peak {rci_on['peak_v']:.4f} V, inverted residual {rci_on['residual_v']:.4f} V "
          f"at {GAIN_AMPLITUDE:g} V, RCI on")
    print(f"  INVERT deck: k {decks['rci']['inversion_k']:.4f} from {decks['rci']['residual_v']:.4f} V")
    print(f"rci_gain = {gain:.6g}")
    print(f"eta_pct = {100 * efficiency['eta']:.6g}")
    print(f"p_rci_uw = {1e6 * rci_on['p_out_w']:.6g}")
    print(f"p_full_uw = {1e6 * rci_off['p_out_w']:.6g}")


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
        print(f"block decks: {seconds:.1f} CPU seconds")
    except (BenchError, WaveformError, model.ModelError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
