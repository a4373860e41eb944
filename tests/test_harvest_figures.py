#==============================================================================
# test_harvest_figures.py  harvest figures against known runs
#==============================================================================

from pathlib import Path

import pytest

from tests import harvest_case
from vibra import harvest_figures
from vibra.waveform import WaveformError, read_table

CASES = Path(__file__).parent / "cases"
PEAKS = [2.0, 4.0, 4.0, 4.0, 4.0, 4.0]


def figures_of(table, tmp_path):
    path = harvest_case.write(table, tmp_path / "harvest.dat")
    return harvest_figures.figures(read_table(path, harvest_figures.COLUMNS))


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------

def test_efficiency_and_power(tmp_path):
    values = figures_of(harvest_case.build(PEAKS, share=0.75), tmp_path)
    energy = 3 * 0.75 * 0.5 * 47e-9 * 16.0
    assert values["eta_pct"] == pytest.approx(75.0, rel=5e-3)
    assert values["p_out_uw"] == pytest.approx(1e6 * energy / 0.025, rel=5e-3)
    assert values["extractions"] == 3
    assert values["false_detections"] == 0


def test_consumption_counts_against_delivery(tmp_path):
    table = harvest_case.build(PEAKS, share=0.75)
    table["i(vstore)"] = table["i(vstore)"] - 100e-9
    values = figures_of(table, tmp_path)
    assert values["p_out_uw"] == pytest.approx(1e6 * 3 * 0.75 * 0.5 * 47e-9 * 16 / 0.025 - 0.27, rel=5e-3)


def test_uneven_peaks(tmp_path):
    peaks = [1.0, 3.0, 3.5, 4.0, 3.0, 2.0]
    values = figures_of(harvest_case.build(peaks, share=0.6), tmp_path)
    assert values["eta_pct"] == pytest.approx(60.0, rel=5e-3)


#------------------------------------------------------------------------------
# Conversion starts
#------------------------------------------------------------------------------

def test_early_start_is_false(tmp_path):
    table = harvest_case.build(PEAKS, extra_starts=[(5, -600e-6, 400e-6)])
    values = figures_of(table, tmp_path)
    assert values["extractions"] == 3
    assert values["false_detections"] == 1


def test_start_before_peak_ending_after_is_not_an_extraction(tmp_path):
    table = harvest_case.build(PEAKS, skip=(5,), extra_starts=[(5, -300e-6, 600e-6)])
    values = figures_of(table, tmp_path)
    assert values["extractions"] == 2
    assert values["false_detections"] == 1


def test_first_half_wave_start_is_not_false(tmp_path):
    table = harvest_case.build(PEAKS, extra_starts=[(1, -1e-3, 100e-6)])
    assert figures_of(table, tmp_path)["false_detections"] == 0


def test_missed_peak(tmp_path):
    values = figures_of(harvest_case.build(PEAKS, skip=(4,)), tmp_path)
    assert values["extractions"] == 2


#------------------------------------------------------------------------------
# Largest values
#------------------------------------------------------------------------------

@pytest.mark.parametrize("peaks", [[2.0, 4.2, 4.4, 4.0, 4.0, 4.0], [2.0, 4.4, 4.2, 4.0, 4.0, 4.0]])
def test_piezo_maximum_either_terminal(tmp_path, peaks):
    assert figures_of(harvest_case.build(peaks), tmp_path)["vp_max_v"] == pytest.approx(4.4, abs=1e-3)


@pytest.mark.parametrize("lx", [(4.9, 3.3), (3.3, 4.9)])
def test_coil_node_maximum_either_end(tmp_path, lx):
    assert figures_of(harvest_case.build(PEAKS, lx=lx), tmp_path)["lx_max_v"] == pytest.approx(4.9)


#------------------------------------------------------------------------------
# Broken input
#------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["harvest_garbled.dat", "harvest_empty.dat", "harvest_no_busy.dat",
                                  "harvest_no_store.dat", "absent.dat"])
def test_broken_file_fails(name):
    with pytest.raises(WaveformError):
        read_table(CASES / name, harvest_figures.COLUMNS)


def test_main_fails_on_missing_file(tmp_path, capsys):
    assert harvest_figures.main([str(tmp_path)]) == 1
    assert "no such waveform file" in capsys.readouterr().err


def test_short_run_fails(tmp_path):
    table = harvest_case.build(PEAKS)
    keep = table["time"] < 0.03
    with pytest.raises(WaveformError):
        figures_of({name: values[keep] for name, values in table.items()}, tmp_path)


def test_main_prints_figures(tmp_path, capsys):
    harvest_case.write(harvest_case.build(PEAKS), tmp_path / "harvest.dat")
    assert harvest_figures.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["eta_pct"]) == pytest.approx(75.0, rel=5e-3)


#------------------------------------------------------------------------------
# Extraction count
#------------------------------------------------------------------------------

def test_stuck_conversion_is_not_an_extraction(tmp_path):
    values = figures_of(harvest_case.build(PEAKS, stuck=(5,)), tmp_path)
    assert values["extractions"] == 2
    assert values["false_detections"] == 0


def test_conversion_delivering_nothing_is_not_an_extraction(tmp_path):
    shares = [0.75, 0.75, 0.75, 0.75, 0.0, 0.75]
    values = figures_of(harvest_case.build(PEAKS, share=shares), tmp_path)
    assert values["extractions"] == 2


def test_three_empty_conversions_count_none(tmp_path):
    values = figures_of(harvest_case.build(PEAKS, stuck=(4, 5, 6)), tmp_path)
    assert values["extractions"] == 0


@pytest.mark.parametrize("share, count", [(0.26, 3), (0.14, 0)])
def test_least_delivered_share(tmp_path, share, count):
    assert figures_of(harvest_case.build(PEAKS, share=share), tmp_path)["extractions"] == count


@pytest.mark.parametrize("lag, count", [(230e-6, 3), (420e-6, 0), (-150e-6, 0)])
def test_delivery_window(tmp_path, lag, count):
    """Energy that arrives 30 us after BUSY falls counts, and energy 220 us after it or before BUSY rises does not."""
    assert figures_of(harvest_case.build(PEAKS, lag=lag), tmp_path)["extractions"] == count


@pytest.mark.parametrize("left, count", [(-2.4, 3), (-3.2, 0), (3.5, 3)])
def test_emptied_share_in_the_sense_of_the_peak(tmp_path, left, count):
    """Of a 4.0 V peak, 2.4 V of its own sign is emptied, 3.2 V is not, and 3.5 V inverted is."""
    values = figures_of(harvest_case.build(PEAKS, left=[left] * 6), tmp_path)
    assert values["extractions"] == count


def test_unfinished_conversion_is_not_an_extraction():
    table = harvest_case.build(PEAKS, left=[1.3] * 6, end=5.5 * harvest_case.HALF + 100e-6)
    waves = harvest_figures.classify(table)
    assert [wave["extracted"] for wave in waves] == [True] * 5 + [False]
    assert waves[5]["left_v"] is None


#------------------------------------------------------------------------------
# Voltage left after a conversion
#------------------------------------------------------------------------------

def test_inverted_residual_is_positive(tmp_path):
    values = figures_of(harvest_case.build(PEAKS, left=[1.2] * 6), tmp_path)
    assert values["v_left_v"] == pytest.approx(1.2, abs=1e-3)


@pytest.mark.parametrize("number", [4, 5])
def test_same_sign_residual_fails_the_row(tmp_path, number):
    """A residual that kept its peak's sign, on P2 (4) or on P1 (5), reads negative."""
    left = [1.3] * 6
    left[number - 1] = -1.3
    values = figures_of(harvest_case.build(PEAKS, left=left), tmp_path)
    assert values["v_left_v"] == pytest.approx(-1.3, abs=1e-3)
    assert values["v_left_v"] < 1.0


@pytest.mark.parametrize("left", [[1.3, 1.3, 1.3, 1.15, 1.1, 1.3], [1.3, 1.3, 1.3, 1.3, 1.1, 1.15]])
def test_least_inverted_residual(tmp_path, left):
    values = figures_of(harvest_case.build(PEAKS, left=left), tmp_path)
    assert values["v_left_v"] == pytest.approx(1.1, abs=1e-3)


@pytest.mark.parametrize("left", [[1.3, 1.3, 1.3, -0.4, 0.9, 1.3], [1.3, 1.3, 1.3, 0.9, 1.3, -0.4]])
def test_same_sign_residual_is_the_least(tmp_path, left):
    values = figures_of(harvest_case.build(PEAKS, left=left), tmp_path)
    assert values["v_left_v"] == pytest.approx(-0.4, abs=1e-3)


def test_residual_of_early_half_waves_is_not_counted(tmp_path):
    values = figures_of(harvest_case.build(PEAKS, left=[0.2, 0.2, 0.2, 1.2, 1.2, 1.2]), tmp_path)
    assert values["v_left_v"] == pytest.approx(1.2, abs=1e-3)


def test_no_residual_figure_without_every_conversion(tmp_path):
    values = figures_of(harvest_case.build(PEAKS, skip=(5,), left=[1.2] * 6), tmp_path)
    assert "v_left_v" not in values


#------------------------------------------------------------------------------
# Peak taken in the half-wave's own sense
#------------------------------------------------------------------------------

def test_inverted_residual_above_the_peak(tmp_path):
    """With RCI on, the inverted residual can exceed the peak within its window."""
    peaks = [2.0, 2.9, 2.9, 2.9, 2.9, 2.9]
    values = figures_of(harvest_case.build(peaks, left=[3.1] * 6), tmp_path)
    assert values["extractions"] == 3
    assert values["false_detections"] == 0
    assert values["v_left_v"] == pytest.approx(3.1, abs=1e-3)
    assert values["eta_pct"] == pytest.approx(75.0, rel=5e-3)


def test_same_sign_rise_above_the_peak_is_no_extraction(tmp_path):
    """A piezo that rises past its peak in the peak's sense after BUSY was not extracted."""
    peaks = [2.0, 2.9, 2.9, 2.9, 2.9, 2.9]
    left = [1.2] * 6
    left[4] = -3.1
    values = figures_of(harvest_case.build(peaks, left=left), tmp_path)
    assert values["extractions"] == 2
    assert values["false_detections"] == 1
