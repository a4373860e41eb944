#==============================================================================
# test_model.py  behavioural model against hand calculation
#==============================================================================

import math
from dataclasses import replace
from pathlib import Path

import pytest

from vibra import model

CASES = Path(__file__).parent / "cases"
CP = 47e-9
L = 10e-3
VP0 = 1.0
NVC = 1.3


def lossless(**changes):
    """No resistance, leak, load, lag, delay or control; the source barely moves in a conversion.

    At 1 mHz the source turns by under 1e-6 rad during a conversion, so every
    peak is 2 VP0 plus the residual the last half-wave left.
    """
    switch = model.Conversion(nvc_on_ohm=0.0, s_on_ohm=0.0, x2_on_ohm=0.0, nvc_stop_v=NVC, pair_ohm=0.0,
                              handover_s=0.0, x1_on_ohm=0.0, pa_on_ohm=0.0, zcs_trip_v=0.0,
                              zcs_delay_s=0.0, diode_v=0.7, control_c=0.0)
    board = model.Board(piezo_ohm=0.0, piezo_leak_ohm=math.inf, coil_ohm=0.0, source_hz=1e-3)
    parameters = model.Parameters(storage_v=2.7, detect_drop_v=0.0, ov_knee_v=100.0, tail_stop_ohm=0.0,
                                  inversion_k=1.0, idle_a=0.0, load_v=(1.0, 2.0), load_a=(0.0, 0.0),
                                  full=switch, rci=switch, board=board, timing=model.Timing(wake_s=0.0))
    return replace(parameters, **changes)


#------------------------------------------------------------------------------
# Lossless
#------------------------------------------------------------------------------

def test_sece_extracts_the_whole_peak():
    """Full extraction from 2 VP0 to zero: 0.5 CP (2 VP0)^2 per half-wave, all of it stored."""
    values = model.figures(lossless(), VP0, rci=False)
    assert values["peak_v"] == pytest.approx(2 * VP0, rel=1e-9)
    assert values["energy_j"] == pytest.approx(0.5 * CP * (2 * VP0) ** 2, rel=1e-9)
    assert values["eta"] == pytest.approx(1.0, rel=1e-9)


def test_rci_with_k_of_one():
    """Extraction down to the NVC level and a lossless inversion: each peak is 2 VP0 + VT, and
    0.5 CP ((2 VP0 + VT)^2 - VT^2) = 2 CP VP0^2 (1 + delta) is stored, delta = VT / VP0."""
    delta = NVC / VP0
    values = model.figures(lossless(), VP0, rci=True)
    assert values["peak_v"] == pytest.approx(2 * VP0 + NVC, rel=1e-9)
    assert values["energy_j"] == pytest.approx(2 * CP * VP0 ** 2 * (1 + delta), rel=1e-9)
    assert values["eta"] == pytest.approx(1 - (NVC / (2 * VP0 + NVC)) ** 2, rel=1e-9)
    assert model.rci_gain(lossless(), VP0) == pytest.approx(1 + delta, rel=1e-9)


def test_release_phase_at_sixty_hertz():
    """At 60 Hz the piezo is released a quarter LC period after the maximum, so the next peak is
    VP0 (1 + cos(w T/4)) with T/4 = (pi / 2) sqrt(L CP)."""
    parameters = lossless(board=replace(lossless().board, source_hz=60.0))
    quarter = 0.5 * math.pi * math.sqrt(L * CP)
    expected = VP0 * (1 + math.cos(2 * math.pi * 60.0 * quarter))
    values = model.figures(parameters, VP0, rci=False)
    assert values["peak_v"] == pytest.approx(expected, rel=1e-6)
    assert values["p_out_w"] == pytest.approx(0.5 * CP * expected ** 2 * 120.0, rel=1e-6)


#------------------------------------------------------------------------------
# Lossy
#------------------------------------------------------------------------------

def test_inversion_loss():
    """k = 0.8: each peak is 2 VP0 + k VT and 2 CP VP0^2 (1 + k delta + (k^2 - 1) delta^2 / 4) is stored."""
    k, delta = 0.8, NVC / VP0
    values = model.figures(lossless(inversion_k=k), VP0, rci=True)
    assert values["peak_v"] == pytest.approx(2 * VP0 + k * NVC, rel=1e-9)
    assert values["energy_j"] == pytest.approx(
        2 * CP * VP0 ** 2 * (1 + k * delta + (k * k - 1) * delta ** 2 / 4), rel=1e-9)


def test_extraction_through_a_resistance():
    """33 ohm in series empties CP into the coil with the piezo at zero when
    w_d t = pi - atan(w_d / alpha), and 0.5 L i^2 = 0.5 CP V0^2 exp(-2 alpha t) is left."""
    ohm = 33.0
    parameters = lossless(board=replace(lossless().board, piezo_ohm=ohm))
    alpha = ohm / (2 * L)
    damped = math.sqrt(1 / (L * CP) - alpha ** 2)
    empty = (math.pi - math.atan(damped / alpha)) / damped
    values = model.figures(parameters, VP0, rci=False)
    assert values["eta"] == pytest.approx(math.exp(-2 * alpha * empty), rel=1e-6)
    assert values["eta"] == pytest.approx(0.8914, abs=1e-4)


def test_early_zcs_and_body_diode():
    """Coil into 2.7 V through R = 35 ohm until ZCS trips at 0.5 mA: di/dt = -(VST + R i) / L gives
    t = (L / R) ln((i0 + VST/R) / (it + VST/R)) and a charge (L / R)(i0 - it) - VST t / R. Of
    0.5 L it^2 the share VST / (VST + Vd) then reaches storage through the body diode."""
    amps, trip, vst, ohm = 7e-3, 0.5e-3, 2.7, 35.0
    conversion = replace(lossless().full, x1_on_ohm=2.0, pa_on_ohm=10.0, zcs_trip_v=10.0 * trip)
    board = model.Board()
    seconds = (L / ohm) * math.log((amps + vst / ohm) / (trip + vst / ohm))
    charge = (L / ohm) * (amps - trip) - vst * seconds / ohm
    stored, opened, off = model.transfer(board, model.Timing(), conversion, vst, amps)
    assert opened == pytest.approx(seconds, rel=1e-9)
    assert off == pytest.approx(trip, rel=1e-9)
    assert stored == pytest.approx(vst * charge, rel=1e-9)
    assert model.body_diode(board, conversion, vst, off) == pytest.approx(
        0.5 * L * trip ** 2 * vst / (vst + 0.7), rel=1e-9)
    assert model.body_diode(board, conversion, vst, -trip) == 0.0


def test_control_and_idle_come_off_the_stored_energy():
    charge, idle = 1e-9, 100e-9
    parameters = lossless(idle_a=idle, full=replace(lossless().full, control_c=charge))
    values = model.figures(parameters, VP0, rci=False)
    half_period = 1 / (2 * parameters.board.source_hz)
    assert values["energy_j"] == pytest.approx(
        0.5 * CP * (2 * VP0) ** 2 - 2.7 * charge - 2.7 * idle * half_period, rel=1e-9)


def test_below_the_nvc_level_rci_off_stores_nothing():
    values = model.figures(lossless(), 0.5, rci=False)
    assert values["energy_j"] == 0.0
    with pytest.raises(model.ModelError, match="no output power"):
        model.rci_gain(lossless(), 0.5)


#------------------------------------------------------------------------------
# Parameter files
#------------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    parameters = model.read_parameters(CASES / "model_params_tt.toml")
    model.write_parameters(tmp_path / "again.toml", parameters, "tt")
    assert model.read_parameters(tmp_path / "again.toml") == parameters
    assert 1.8 < model.rci_gain(parameters) < 3.0


@pytest.mark.parametrize("name", ["model_params_missing.toml", "model_params_garbled.toml", "absent.toml"])
def test_broken_parameter_file_fails(name):
    with pytest.raises(model.ModelError):
        model.read_parameters(CASES / name)


@pytest.mark.parametrize("old, new", [("inversion_k    = ", 'inversion_k    = "high" #'),
                                      ("inversion_k    = ", "inversion_k    = nan #"),
                                      ("[rci]", "[rci]\nspare = 1.0"),
                                      ("load_a         = [", "load_a         = [1e-9, "),
                                      ("detect_noise_v = ", "detect_noise_v = -"),
                                      ("zcs_noise_v    = ", "zcs_noise_v    = 0 #"),
                                      ("zcs_noise_v    = ", "zcs_noise_v    = inf #"),
                                      ("detect_noise_v = ", "# detect_noise_v = ")])
def test_wrong_value_fails(tmp_path, old, new):
    text = (CASES / "model_params_tt.toml").read_text()
    assert text.count(old) == 1
    (tmp_path / "wrong.toml").write_text(text.replace(old, new))
    with pytest.raises(model.ModelError):
        model.read_parameters(tmp_path / "wrong.toml")
