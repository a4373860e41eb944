#!/usr/bin/env python3
#==============================================================================
# datasheet_table.py  electrical characteristics table from a sign-off run
#==============================================================================
"""Write the datasheet's table of rows from a finished sign-off run.

The limits, units and descriptions come from the configuration and its
included limits file. The figures come from the run's values.csv, and the
verdict of each row is copied from the run's report.json, so this script
judges nothing itself.
"""

import argparse
import csv
import json
import math
import os
import re
import sys
import textwrap
import tomllib

CORNERS = ("tt", "ss_cold", "ff_hot")

# command benches whose figures come from no netlist of the core
VIEWS = {"model": "model", "seq": "RTL", "flow": "routed"}

# The track bench's loop lies wholly inside the drawn detector. The run
# lists its netlist as schematic because the bias and bulk selector that
# feed the block are.
VIEWS["track"] = "extracted"


class TableError(Exception):
    pass


#------------------------------------------------------------------------------
# Inputs
#------------------------------------------------------------------------------

def read_config(path):
    if not os.path.isfile(path):
        raise TableError("no configuration %s" % path)
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    rows = []
    include = config.get("include")
    if include:
        root = os.path.dirname(os.path.dirname(os.path.abspath(path)))
        rows += read_config(os.path.join(root, include))
    return rows + list(config.get("spec", []))


def read_values(path):
    if not os.path.isfile(path):
        raise TableError("no values file %s" % path)
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise TableError("%s: unexpected header %s" % (path, reader.fieldnames))
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError("%s:%d: value %r" % (path, number, line["value"]))
            if not math.isfinite(value):
                raise TableError("%s:%d: value %r" % (path, number, line["value"]))
            where = (line["where"] or "").split()
            if not where:
                raise TableError("%s:%d: no corner" % (path, number))
            sample = None
            if len(where) >= 2 and where[-2] == "sample":
                sample = int(where[-1])
                where = where[:-2]
            values.setdefault(line["row"], []).append(
                {"corner": where[0], "at": " ".join(where[1:]), "sample": sample,
                 "value": value, "netlist": line["netlist"]})
    if not values:
        raise TableError("%s holds no figures" % path)
    return values


def read_verdicts(path):
    if not os.path.isfile(path):
        raise TableError("no report %s" % path)
    with open(path) as handle:
        report = json.load(handle)
    try:
        items = report["checks"]["spec"]["items"]
    except (KeyError, TypeError):
        raise TableError("%s has no spec check" % path)
    return {item["name"]: item["status"] for item in items}


def read_pending(path):
    keys = set()
    if path and os.path.isfile(path):
        with open(path) as handle:
            for line in handle:
                line = line.strip()
                if line and not line.startswith("#"):
                    keys.add(line.split()[0])
    return keys


#------------------------------------------------------------------------------
# Table
#------------------------------------------------------------------------------

def figure(value):
    return "%.4g" % value


def worst(row, values):
    """Least figure for a lower bound, greatest for an upper one."""
    if "min" in row and "max" not in row:
        return figure(min(values))
    if "max" in row and "min" not in row:
        return figure(max(values))
    return "%s to %s" % (figure(min(values)), figure(max(values)))


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append("min %s" % row["min"])
    if "max" in row:
        parts.append("max %s" % row["max"])
    if row.get("stretch"):
        parts.append("stretch")
    return ", ".join(parts)


def status_text(name, verdicts, pending, config_name, stretch=False):
    if stretch:
        return "stretch"
    verdict = verdicts.get(name)
    if verdict is None:
        return "not run"
    if verdict == "pass":
        return "met"
    if "%s:spec:%s" % (config_name, name) in pending:
        return "missed, open"
    return "missed"


def build_rows(spec_rows, values, verdicts, pending, config_name):
    lines = []
    for row in spec_rows:
        name = row["name"]
        found = values.get(name, [])
        cells = []
        for corner in CORNERS:
            here = [v["value"] for v in found if v["corner"] == corner]
            cells.append(worst(row, here) if here else "")
        sampled = [v["value"] for v in found if v["sample"] is not None]
        if sampled:
            cells.append("%s to %s (%d)" % (figure(min(sampled)), figure(max(sampled)),
                                           len(sampled)))
        else:
            cells.append("")
        prefix = row.get("figure", "").split(".")[0]
        if prefix in VIEWS:
            views = [VIEWS[prefix]]
        else:
            views = sorted({v["netlist"] for v in found})
        lines.append([name, limit_text(row), row.get("unit", "")] + cells
                     + [", ".join(views), status_text(name, verdicts, pending, config_name,
                                                        row.get("stretch", False))])
    return lines


def render(lines):
    header = ["row", "limit", "unit", "tt", "ss_cold", "ff_hot", "mismatch (n)", "view",
              "status"]
    rows = [header] + lines
    widths = [max(len(r[i]) for r in rows) for i in range(len(header))]
    rule = " ".join("=" * w for w in widths)
    out = [rule]
    out.append(" ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip())
    out.append(rule)
    for r in lines:
        out.append(" ".join((c or "..").ljust(w) for c, w in zip(r, widths)).rstrip())
    out.append(rule)
    return "\n".join(out) + "\n"


def table(config, run_dir, pending_path):
    name = os.path.splitext(os.path.basename(config))[0]
    spec_rows = read_config(config)
    values = read_values(os.path.join(run_dir, "spec", "values.csv"))
    verdicts = read_verdicts(os.path.join(run_dir, "report.json"))
    lines = build_rows(spec_rows, values, verdicts, read_pending(pending_path), name)
    return render(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", action="append", required=True)
    parser.add_argument("--run", action="append", required=True,
                        help="build/signoff/NAME of a finished run, one per --config")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--label", required=True, help="the run that made the figures")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if len(args.config) != len(args.run):
        parser.error("give one --run for each --config")
    text = [".. Generated by scripts/datasheet_table.py from %s; do not edit.\n" % args.label]
    for config, run in zip(args.config, args.run):
        name = os.path.splitext(os.path.basename(config))[0]
        title = "Rows of %s (%s)" % (name, args.label)
        body = table(config, run, args.pending)
        text.append(".. table:: %s\n\n%s" % (title, textwrap.indent(body, "   ")))
    with open(args.out, "w") as handle:
        handle.write("\n".join(text))


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        sys.exit("datasheet_table: %s" % error)
