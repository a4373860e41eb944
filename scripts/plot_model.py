#!/usr/bin/env python3
#==============================================================================
# plot_model.py  model curves against amplitude, transistor marks
#==============================================================================

"""Draws efficiency, output power and RCI gain of the model against amplitude
at each corner, from the parameter files of a model bench run, with the
harvest figures of the transistors marked. TRANSISTORS is a signoff
values.csv or a folder of harvest runs; if it is absent, no marks are drawn.
Usage: plot_model.py MODEL_RUNS TRANSISTORS OUT_FOLDER"""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from vibra import model  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
AMPLITUDES = np.arange(0.5, 2.5 + 1e-9, 0.05)
EFFICIENCY_VST = 2.7
POWER_VST = 2.2
CONFIGS = [ROOT / "signoff" / "vibra.toml", ROOT / "signoff" / "vibra.limits.toml"]


#------------------------------------------------------------------------------
# Inputs
#------------------------------------------------------------------------------

def parameter_sets(folder):
    """(corner, storage voltage) -> Parameters, from every model_params.toml under folder."""
    sets = {}
    for path in sorted(Path(folder).rglob("model_params.toml")):
        corner = tomllib.loads(path.read_text()).get("corner")
        parameters = model.read_parameters(path)
        sets[(corner, round(parameters.storage_v, 3))] = parameters
    if not sets:
        raise model.ModelError(f"no model_params.toml under {folder}")
    return sets


def corner_supplies():
    data = tomllib.loads(CONFIGS[1].read_text())
    return {corner["name"]: corner["vdd"] for corner in data["corner"]}


def row_figures():
    figures = {}
    for path in CONFIGS:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            figures[row["name"]] = row["figure"]
    return figures


def marks_from_values(path):
    """Harvest points of a signoff values.csv as dictionaries of conditions and figure."""
    figures, supplies = row_figures(), corner_supplies()
    points = []
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            figure = figures.get(record["row"], "")
            if not figure.startswith("harvest.") or "sample" in record["where"]:
                continue
            words = record["where"].split()
            conditions = dict(word.split("=", 1) for word in words[1:])
            points.append(point(words[0], conditions, supplies, figure.split(".", 1)[1], record["value"]))
    return points


def marks_from_runs(folder):
    """Harvest points of a folder of harvest runs, named as signoff names them, from their post.log."""
    supplies = corner_supplies()
    points = []
    for log in sorted(Path(folder).glob("*/post.log")):
        name = log.parent.name
        if "_sample_" in name:
            continue
        corner = next((corner for corner in CORNERS if name.startswith(corner + "_")), None)
        if corner is None:
            continue
        conditions = dict(re.findall(r"([a-z]+\d*)_([-0-9.e]+)", name[len(corner) + 1:]))
        for line in log.read_text().splitlines():
            if " = " in line:
                key, value = line.split(" = ", 1)
                points.append(point(corner, conditions, supplies, key.strip(), value))
    return points


def point(corner, conditions, supplies, figure, value):
    return {"corner": corner, "figure": figure, "value": float(value),
            "vdd": float(conditions.get("vdd", supplies[corner])),
            "vp0": float(conditions.get("vp0", "nan")), "rci": int(float(conditions.get("rci", -1))),
            "invlen": float(conditions.get("invlen", 68))}


def transistor_marks(source):
    path = Path(source)
    if path.is_file():
        return marks_from_values(path)
    if path.is_dir():
        return marks_from_runs(path)
    print(f"plot_model: {source} not found, so no transistor marks are drawn", file=sys.stderr)
    return []


#------------------------------------------------------------------------------
# Curves
#------------------------------------------------------------------------------

def curve(parameters, rci, quantity):
    values = []
    for amplitude in AMPLITUDES:
        try:
            figures = model.figures(parameters, amplitude, rci, strict=False)
        except model.ModelError:
            values.append(math.nan)
            continue
        values.append(100 * figures["eta"] if quantity == "eta" else 1e6 * figures["p_out_w"])
    return np.array(values)


def gain(on, off):
    return np.where(off > 0, on / np.where(off > 0, off, 1.0), math.nan)


def closest(sets, corner, vst):
    choices = [key for key in sets if key[0] == corner]
    if not choices:
        return None, None
    key = min(choices, key=lambda key: abs(key[1] - vst))
    return key[1], sets[key]


def draw(corner, sets, marks, folder):
    figure, (efficiency, power, ratio) = plt.subplots(1, 3, figsize=(10.5, 3.2), dpi=80)
    shown = False

    vst, parameters = closest(sets, corner, EFFICIENCY_VST)
    if parameters is not None:
        shown = True
        for rci, style in ((False, "-"), (True, "--")):
            efficiency.plot(AMPLITUDES, curve(parameters, rci, "eta"), style,
                            label=f"model, RCI {'on' if rci else 'off'}")
        for mark in marks:
            if (mark["corner"] == corner and mark["figure"] == "eta_pct" and mark["invlen"] == 68
                    and abs(mark["vdd"] - vst) < 1e-3 and mark["rci"] in (0, 1)):
                efficiency.plot(mark["vp0"], mark["value"], "o" if mark["rci"] == 0 else "s",
                                color="C0" if mark["rci"] == 0 else "C1")
        efficiency.set_title(f"efficiency, VST {vst:g} V", fontsize=9)
    # Below the NVC level with RCI off nothing is extracted and the efficiency
    # turns negative by the control and idle energy, which the axis leaves out.
    efficiency.set_ylim(0, 100)
    efficiency.set_ylabel("%")

    vst, parameters = closest(sets, corner, POWER_VST)
    if parameters is not None:
        powers = {rci: curve(parameters, rci, "power") for rci in (False, True)}
        for rci, style in ((False, "-"), (True, "--")):
            power.plot(AMPLITUDES, powers[rci], style, label=f"model, RCI {'on' if rci else 'off'}")
        for mark in marks:
            if (mark["corner"] == corner and mark["figure"] == "p_out_uw" and mark["invlen"] == 68
                    and abs(mark["vdd"] - vst) < 1e-3 and mark["rci"] in (0, 1)):
                power.plot(mark["vp0"], mark["value"], "o" if mark["rci"] == 0 else "s",
                           color="C0" if mark["rci"] == 0 else "C1")
        ratio.plot(AMPLITUDES, gain(powers[True], powers[False]), "-", color="C2")
        ratio.axhline(1.8, color="0.5", lw=0.8, ls=":")
        power.set_title(f"output power, VST {vst:g} V", fontsize=9)
        ratio.set_title(f"RCI gain, VST {vst:g} V", fontsize=9)
    power.set_ylabel("uW")
    ratio.set_ylabel("on / off")

    if not shown:
        plt.close(figure)
        return None
    for axes in (efficiency, power, ratio):
        axes.set_xlabel("amplitude VP0 (V)")
        axes.grid(alpha=0.3)
    efficiency.legend(fontsize=7, loc="lower right")
    figure.suptitle(f"{corner}: model (lines), transistors, schematic with extracted detector (marks)",
                    fontsize=10)
    figure.tight_layout()
    path = Path(folder) / f"model_{corner}.png"
    figure.savefig(path)
    plt.close(figure)
    return path


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        sets = parameter_sets(argv[1])
    except model.ModelError as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1
    marks = transistor_marks(argv[2])
    missing = [corner for corner in CORNERS if draw(corner, sets, marks, argv[3]) is None]
    if missing:
        print(f"plot_model: no parameters for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
