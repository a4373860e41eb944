#==============================================================================
# test_model_params.py  model parameters from synthetic block decks
#==============================================================================

from pathlib import Path

import numpy as np
import pytest

from tests import model_case
from vibra import model_params
from vibra.waveform import WaveformError, read_table

CASES = Path(__file__).parent / "cases"


def convert(rci, polarity, table=None):
    table = model_case.conversion(rci, polarity) if table is None else table
    return model_params.convert_parameters(table, rci, polarity)


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------

@pytest.mark.parametrize("rci", [False, True])
@pytest.mark.parametrize("polarity", [1, -1])
def test_conversion_figures(rci, polarity):
    values = convert(rci, polarity)
    for name, expected in model_case.known(rci).items():
        assert values[name] == pytest.approx(expected, rel=5e-3), name


def test_weighted_resistance_is_not_the_mean_drop_over_the_mean_current():
    time = np.linspace(0.0, 1.0, 10001)
    current = np.sin(np.pi * time)
    drop = 5.0 * current + 2.0 * current ** 2
    expected = 5.0 + 2.0 * (4 / (3 * np.pi)) / 0.5
    assert model_params.weighted_resistance(time, drop, current, 0.0, 1.0) == pytest.approx(expected, rel=1e-4)


def test_swapped_polarity_reads_the_wrong_terminal():
    """P2 high read as P1 high finds no residual to invert."""
    with pytest.raises(WaveformError):
        convert(True, 1, model_case.conversion(True, -1))


def test_detector_knee_and_load(tmp_path):
    table = model_case.detection(drop=0.08, knee=4.4, loads=(20e-9, 300e-9))
    path = model_case.write(table, tmp_path / "detect.dat")
    values = model_params.detect_parameters(read_table(path, model_params.DETECT_COLUMNS))
    assert values["detect_drop_v"] == pytest.approx(0.08, rel=1e-2)
    assert values["ov_knee_v"] == pytest.approx(4.4, abs=2e-3)
    loads = dict(zip(values["load_v"], values["load_a"]))
    assert loads[1.0] == pytest.approx(20e-9, rel=1e-3)
    assert loads[4.0] == pytest.approx(300e-9, rel=1e-3)


def test_rest_current():
    time = np.linspace(0.0, 1.5e-3, 1501)
    table = {"time": time, "i(vstore)": np.where(time < 0.5e-3, -1e-6, -100e-9),
             "v(vst)": np.full_like(time, 2.7), "v(busy)": np.zeros_like(time)}
    assert model_params.rest_current(table, 1.0e-3, 1.5e-3) == pytest.approx(100e-9, rel=1e-9)


#------------------------------------------------------------------------------
# Broken input
#------------------------------------------------------------------------------

def test_conversion_without_zcs_fails():
    table = model_case.conversion()
    table["v(zcs)"] = np.zeros_like(table["time"])
    with pytest.raises(WaveformError, match="no edge"):
        convert(False, 1, table)


def test_conversion_file_round_trip(tmp_path):
    table = model_case.conversion()
    keep = slice(None, None, 10)
    path = model_case.write({name: values[keep] for name, values in table.items()}, tmp_path / "convert.dat")
    values = model_params.convert_parameters(read_table(path, model_params.CONVERT_COLUMNS), False, 1)
    assert values["pa_on_ohm"] == pytest.approx(model_case.PA_ON, rel=3e-2)


def test_ov_after_peak_fails(tmp_path):
    table = model_case.detection(knee=4.4)
    table["v(ov)"] = np.zeros_like(table["time"])
    table["v(ov)"][-10:] = 2.7
    with pytest.raises(WaveformError, match="after PEAK"):
        model_params.detect_parameters(table)


def test_conversion_at_rest_fails():
    time = np.linspace(0.0, 1.5e-3, 1501)
    table = {"time": time, "i(vstore)": np.full_like(time, -100e-9),
             "v(vst)": np.full_like(time, 2.7), "v(busy)": np.where(time > 1.2e-3, 2.7, 0.0)}
    with pytest.raises(WaveformError, match="at rest"):
        model_params.rest_current(table, 1.0e-3, 1.5e-3)


@pytest.mark.parametrize("name", ["convert_garbled.dat", "convert_no_coil.dat", "absent.dat"])
def test_broken_file_fails(name):
    with pytest.raises(WaveformError):
        read_table(CASES / name, model_params.CONVERT_COLUMNS)
