#==============================================================================
# test_model_bench.py  model bench set-up and simulation failures
#==============================================================================

import os
import stat

import pytest

from vibra import model_bench


@pytest.fixture
def run(tmp_path):
    return model_bench.Run(tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice",
                           "tt", 2.2, tmp_path / "pdk")


def fake_ngspice(folder, text, status=0):
    """An ngspice on PATH that prints text and exits with status."""
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{text}\nEOF\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def test_deck_follows_header_and_netlist_with_its_parameters_last(run, tmp_path):
    text = model_bench.compose(run, "convert.sp", {"vpk": 3.7, "rci": 0}, tmp_path)
    lines = text.splitlines()
    assert lines[0].startswith("vibra-invert model bench")
    assert lines[1] == f".include {run.header}"
    assert lines[2] == f".include {run.netlist}"
    assert lines[-1] == ".param vdd=2.2 vpk=3.7 rci=0"


def test_project_files_are_inlined_and_the_rtl_linked(run, tmp_path, monkeypatch):
    project = tmp_path / "project"
    (project / "lib").mkdir(parents=True)
    (project / "build").mkdir()
    (project / "build" / "Logic.vvp").write_text("image")
    (project / "lib" / "logic.spice").write_text('.model rtl d_cosim sim_args=["$ROOT/build/Logic.vvp"]\n')
    monkeypatch.setattr(model_bench, "ROOT", project)
    folder = tmp_path / "run"
    folder.mkdir()
    text = model_bench.localise(".include $ROOT/lib/logic.spice\n.include $PDK_ROOT/cells.spice", run, folder)
    assert 'sim_args=["logic.vvp"]' in text
    assert f".include {run.kit}/cells.spice" in text
    assert (folder / "logic.vvp").resolve() == (project / "build" / "Logic.vvp").resolve()

    (project / "build" / "Logic.vvp").unlink()
    with pytest.raises(model_bench.BenchError, match="make build"):
        model_bench.localise(".include $ROOT/lib/logic.spice", run, folder)


@pytest.mark.parametrize("text, status", [("Error: no such vector EN_D2", 0), ("all fine", 1)])
def test_failed_simulation_raises(run, tmp_path, monkeypatch, text, status):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", text, status))
    with pytest.raises(model_bench.BenchError):
        model_bench.simulate(run, "detect", "detect.sp", {}, "detect.dat", ["v(p1)"])


def test_missing_table_raises(run, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "done"))
    with pytest.raises(model_bench.WaveformError, match="no such waveform file"):
        model_bench.simulate(run, "detect", "detect.sp", {}, "detect.dat", ["v(p1)"])


def test_noise_deck_without_tables_fails(run, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "done"))
    with pytest.raises(model_bench.WaveformError, match="no such noise summary"):
        model_bench.noise_decks(run, 0.08)


def test_main_needs_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1
    assert "runs under signoff" in capsys.readouterr().err
