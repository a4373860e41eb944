#!/usr/bin/env python3
#==============================================================================
# results_table.py  results table from sign-off reports
#==============================================================================

"""Print a Markdown table of the spec rows of one or more signoff reports."""

import json
import sys
from pathlib import Path


def rows(report):
    spec = report.get("checks", {}).get("spec")
    if spec is None:
        raise ValueError("report has no spec section")
    for item in spec.get("items", []):
        if item.get("name") in ("corners",) or item.get("name", "").startswith("pending/"):
            continue
        yield report.get("name", "?"), item["name"], item.get("status", "?"), item.get("text", "")


def main(argv):
    if not argv:
        print("usage: results_table.py REPORT.json [REPORT.json ...]", file=sys.stderr)
        return 2
    print("| configuration | row | status | figure |")
    print("|---|---|---|---|")
    for path in argv:
        report = json.loads(Path(path).read_text())
        for config, name, status, text in rows(report):
            text = text.replace("|", "/")
            print(f"| {config} | {name} | {status} | {text} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
