#==============================================================================
# test_flow_report.py  slack and routing figures against known reports
#==============================================================================

import json
import shutil
from pathlib import Path

import pytest

from vibra import flow_report
from vibra.flow_report import ReportError

# flow_paths.rpt, flow_final.sdc and the two metrics files are the stock
# flow's own output for the sequencer (flow/run.sh). flow_paths_violated.rpt
# is the same report with the slow recovery path set to -12.5 ns and the fast
# clk hold path to -0.042 ns.
CASES = Path(__file__).parent / "cases"
DESIGN = "sky130hd/vibra_sequencer/base"

ROUTED = {
    "setup_slack_slow_ns": 594.6127,
    "setup_slack_fast_ns": 598.8469,
    "hold_slack_slow_ns": 0.8997,
    "hold_slack_fast_ns": 0.2000,
}


def case(name):
    return (CASES / name).read_text()


def paths_of(text):
    """The report's paths, each from its Startpoint line."""
    blocks = text.split("Startpoint:")
    assert blocks[0].strip() == ""
    return ["Startpoint:" + block for block in blocks[1:]]


#------------------------------------------------------------------------------
# Paths
#------------------------------------------------------------------------------

def test_routed_report():
    assert flow_report.worst_slacks(case("flow_paths.rpt")) == pytest.approx(ROUTED, abs=1e-9)


def test_negative_slack():
    slacks = flow_report.worst_slacks(case("flow_paths_violated.rpt"))
    assert slacks["setup_slack_slow_ns"] == pytest.approx(-12.5, abs=1e-9)
    assert slacks["hold_slack_fast_ns"] == pytest.approx(-0.042, abs=1e-9)
    assert slacks["setup_slack_fast_ns"] == pytest.approx(598.8469, abs=1e-9)
    assert slacks["hold_slack_slow_ns"] == pytest.approx(0.8997, abs=1e-9)


@pytest.mark.parametrize("name", ["flow_paths.rpt", "flow_paths_violated.rpt"])
def test_worst_in_either_order(name):
    forward = flow_report.worst_slacks(case(name))
    backward = flow_report.worst_slacks("".join(reversed(paths_of(case(name)))))
    assert backward == forward


def test_worst_of_two_groups_either_way():
    # The slow hold paths are 0.8997 (asynchronous) and 1.0239 (clk).
    text = case("flow_paths.rpt").replace("0.8997   slack", "1.5000   slack")
    assert flow_report.worst_slacks(text)["hold_slack_slow_ns"] == pytest.approx(1.0239, abs=1e-9)


def test_missing_corner_fails():
    slow_only = "".join(path for path in paths_of(case("flow_paths.rpt")) if "Corner: fast" not in path)
    with pytest.raises(ReportError, match="fast"):
        flow_report.worst_slacks(slow_only)


def test_missing_hold_fails():
    setup_only = "".join(path for path in paths_of(case("flow_paths.rpt")) if "Path Type: min" not in path)
    with pytest.raises(ReportError, match="hold_slack"):
        flow_report.worst_slacks(setup_only)


@pytest.mark.parametrize("edit", [
    ("594.6127   slack (MET)", "594.61x7   slack (MET)"),
    ("594.6127   slack (MET)", "-594.6127   slack (MET)"),
    ("0.2000   slack (MET)", "0.2000   slack (VIOLATED)"),
    ("0.2000   slack (MET)", "0.2000   slack"),
    ("0.2000   slack (MET)", "1e30   slack (MET)"),
    ("0.2000   slack (MET)", "nan   slack (MET)"),
    ("Corner: fast\n", ""),
    ("Path Type: min\n", ""),
    ("Corner: fast", "Corner: typical"),
    ("Path Type: max", "Path Type: max_min"),
])
def test_garbled_report_fails(edit):
    text = case("flow_paths.rpt")
    assert edit[0] in text
    with pytest.raises(ReportError):
        flow_report.worst_slacks(text.replace(edit[0], edit[1], 1))


def test_truncated_report_fails():
    text = case("flow_paths.rpt")
    with pytest.raises(ReportError, match="without a slack"):
        flow_report.worst_slacks(text[: text.rindex("slack (MET)") - 20])


def test_empty_report_fails():
    with pytest.raises(ReportError):
        flow_report.worst_slacks("")


#------------------------------------------------------------------------------
# Derates
#------------------------------------------------------------------------------

def test_derates_of_the_flow():
    flow_report.check_derates(case("flow_final.sdc"))


def test_derates_on_cells_and_nets_apart():
    text = case("flow_final.sdc").replace(
        "set_timing_derate -early 0.9500",
        "set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -early -net_delay 0.9500")
    flow_report.check_derates(text)


@pytest.mark.parametrize("edit", [
    ("set_timing_derate -early 0.9500\n", ""),
    ("set_timing_derate -late 1.0500\n", ""),
    ("set_timing_derate -late 1.0500", "set_timing_derate -late 1.1000"),
    ("set_timing_derate -late 1.0500", "set_timing_derate -late 0.9500"),
    ("set_timing_derate -early 0.9500", "set_timing_derate -early -cell_delay 0.9500"),
    ("set_timing_derate -early 0.9500", "set_timing_derate -early 0.95oo"),
])
def test_wrong_derate_fails(edit):
    text = case("flow_final.sdc")
    assert edit[0] in text
    with pytest.raises(ReportError):
        flow_report.check_derates(text.replace(edit[0], edit[1]))


#------------------------------------------------------------------------------
# Metrics
#------------------------------------------------------------------------------

def route_metrics():
    return json.loads(case("flow_route.json"))


def test_clean_route():
    assert flow_report.route_violations(route_metrics()) == 0


def test_route_and_antenna_violations_add():
    metrics = route_metrics()
    metrics["detailedroute__route__drc_errors"] = 3
    metrics["detailedroute__antenna__violating__nets"] = 1
    assert flow_report.route_violations(metrics) == 4


@pytest.mark.parametrize("value", [None, "0", -1, 2.5, float("nan"), True])
def test_bad_route_metric_fails(value):
    metrics = route_metrics()
    metrics["detailedroute__route__drc_errors"] = value
    with pytest.raises(ReportError):
        flow_report.route_violations(metrics)


def test_missing_route_metric_fails():
    metrics = route_metrics()
    del metrics["detailedroute__antenna__violating__nets"]
    with pytest.raises(ReportError, match="antenna"):
        flow_report.route_violations(metrics)


def test_netlist_size():
    size = flow_report.netlist_size(json.loads(case("flow_report.json")))
    assert size["cells"] == 306
    assert size["taps"] == 75
    assert size["area_um2"] == pytest.approx(2272.2, abs=0.05)


#------------------------------------------------------------------------------
# Command
#------------------------------------------------------------------------------

def work_tree(root):
    for folder, name, source in [
        ("reports", "6_corner_paths.rpt", "flow_paths.rpt"),
        ("results", "6_final.sdc", "flow_final.sdc"),
        ("logs", "5_2_route.json", "flow_route.json"),
        ("logs", "6_report.json", "flow_report.json"),
    ]:
        target = root / folder / DESIGN / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / source, target)
    return root


def figures_printed(output):
    figures = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def test_command_prints_figures(tmp_path, capsys):
    assert flow_report.main(["flow_report", str(work_tree(tmp_path)), DESIGN]) == 0
    figures = figures_printed(capsys.readouterr().out)
    assert figures == pytest.approx({**ROUTED, "route_violations": 0}, abs=1e-9)


@pytest.mark.parametrize("missing", [
    "reports/6_corner_paths.rpt", "results/6_final.sdc", "logs/5_2_route.json", "logs/6_report.json"])
def test_command_fails_on_a_missing_report(tmp_path, capsys, missing):
    root = work_tree(tmp_path)
    folder, name = missing.split("/")
    (root / folder / DESIGN / name).unlink()
    assert flow_report.main(["flow_report", str(root), DESIGN]) == 1
    assert figures_printed(capsys.readouterr().out) == {}


def test_command_fails_on_garbled_metrics(tmp_path, capsys):
    root = work_tree(tmp_path)
    (root / "logs" / DESIGN / "5_2_route.json").write_text("{\"detailedroute__route__drc_errors\": 0,")
    assert flow_report.main(["flow_report", str(root), DESIGN]) == 1
    assert figures_printed(capsys.readouterr().out) == {}
