#==============================================================================
# test_model_noise.py  comparator noise from .noise tables, and its effect
#==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from tests.test_model import lossless
from vibra import model, model_bench, model_params
from vibra.waveform import WaveformError, read_table

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
OHM = 1e6
FARAD = 1e-12
CORNER = 1 / (2 * math.pi * OHM * FARAD)


def grid():
    """20 points a decade from 0.1 Hz to 1 GHz, as the noise decks run."""
    return 10 ** np.linspace(-1, 9, 201)


def first_order(dc_gain=1.0):
    frequency = grid()
    return frequency, dc_gain / np.sqrt(1 + (frequency / CORNER) ** 2)


def tables(gain, density):
    frequency = grid()
    return ({"time": frequency, "gain": gain},
            {"time": frequency, "inoise_spectrum": density, "onoise_spectrum": density * gain ** 2})


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------

@pytest.mark.parametrize("dc_gain", [1.0, 250.0])
def test_resistor_noise_through_rc_is_kt_over_c(dc_gain):
    """4kTR through R and C adds up to kT/C, whatever the path's gain, over pi/2 times the corner."""
    frequency, gain = first_order(dc_gain)
    thermal = np.full_like(frequency, 4 * BOLTZMANN * KELVIN * OHM)
    values = model_params.referred_noise(frequency, gain, thermal)
    assert values["rms_v"] == pytest.approx(math.sqrt(BOLTZMANN * KELVIN / FARAD), rel=5e-3)
    assert values["bandwidth_hz"] == pytest.approx(0.5 * math.pi * CORNER, rel=5e-3)
    assert values["corner_hz"] == pytest.approx(CORNER, rel=5e-3)
    assert values["gain"] == pytest.approx(dc_gain, rel=1e-6)


def test_flicker_noise_counts_each_decade_alike():
    """S = K / f through the RC adds exactly K ln(f_c / f_low), as much for each decade below the corner."""
    frequency, gain = first_order()
    flicker = 1e-12
    values = model_params.referred_noise(frequency, gain, flicker / frequency)
    expected = flicker * math.log(CORNER / frequency[0])
    assert values["rms_v"] ** 2 == pytest.approx(expected, rel=2e-3)


def test_tables_of_one_run():
    frequency, gain = first_order(40.0)
    ac, noise = tables(gain, np.full_like(frequency, 1e-14))
    values = model_params.comparator_noise(ac, noise)
    assert values["rms_v"] == pytest.approx(math.sqrt(1e-14 * 0.5 * math.pi * CORNER), rel=5e-3)


def test_detector_lag_at_the_faster_row(monkeypatch):
    """2.0 V with an 80 mV drop falls at 2 w sin(acos(0.96)), 211 V/s, which a 4 kHz corner follows
    8.4 mV behind; 1.0 V falls at 148 V/s. The faster row counts in either order."""
    assert model_bench.lag_at_bias(4e3, 0.08) == pytest.approx(2.0 * 120 * math.pi * 0.28 / (8e3 * math.pi),
                                                               rel=1e-9)
    assert model_bench.lag_at_bias(4e3, 0.08) == pytest.approx(8.40e-3, rel=1e-3)
    monkeypatch.setattr(model_bench, "GAIN_AMPLITUDE", 2.0)
    monkeypatch.setattr(model_bench, "EFFICIENCY_AMPLITUDE", 1.0)
    assert model_bench.lag_at_bias(4e3, 0.08) == pytest.approx(8.40e-3, rel=1e-3)


#------------------------------------------------------------------------------
# Broken input
#------------------------------------------------------------------------------

@pytest.mark.parametrize("value", [np.nan, -1e-15, 0.0])
def test_bad_density_fails(value):
    frequency, gain = first_order()
    density = np.full_like(frequency, 1e-14)
    density[50] = value
    ac, noise = tables(gain, density)
    with pytest.raises(WaveformError):
        model_params.comparator_noise(ac, noise)


def test_runs_on_other_paths_fail():
    """A .noise run whose gain is not the .ac run's looks at another node or input."""
    frequency, gain = first_order()
    ac, noise = tables(gain, np.full_like(frequency, 1e-14))
    noise["onoise_spectrum"] = noise["onoise_spectrum"] * 4
    with pytest.raises(WaveformError, match="same path"):
        model_params.comparator_noise(ac, noise)


def test_band_outside_the_run_fails():
    frequency = grid()
    with pytest.raises(WaveformError, match="3 dB"):
        model_params.referred_noise(frequency, np.ones_like(frequency), np.full_like(frequency, 1e-14))


def test_other_frequencies_fail():
    frequency, gain = first_order()
    ac, noise = tables(gain, np.full_like(frequency, 1e-14))
    noise["time"] = noise["time"] * 1.1
    with pytest.raises(WaveformError, match="frequencies"):
        model_params.comparator_noise(ac, noise)


@pytest.mark.parametrize("name", ["noise_garbled.dat", "absent.dat"])
def test_broken_table_fails(name):
    with pytest.raises(WaveformError):
        read_table(CASES / name, model_params.NOISE_COLUMNS)


def test_device_summary():
    parts = model_params.noise_parts(CASES / "noise_parts.txt")
    assert parts["onoise_total"] == pytest.approx(7.4775640629e-04)
    assert model_params.negative_noise(parts) == (0.0, [])


@pytest.mark.parametrize("old, new", [("= 2.4488799174e-05", "= nan"),
                                      ("= 2.4488799174e-05", "= high"),
                                      ("onoise_total = ", "noise = "),
                                      ("onoise_total = ", "onoise_total_x = ")])
def test_garbled_summary_fails(tmp_path, old, new):
    text = (CASES / "noise_parts.txt").read_text()
    assert text.count(old) == 1
    (tmp_path / "parts.txt").write_text(text.replace(old, new))
    with pytest.raises(WaveformError):
        model_params.noise_parts(tmp_path / "parts.txt")


def write_run(folder, negative):
    """Tables of one noise run as the decks write them, with one device's noise negative."""
    folder.mkdir(parents=True, exist_ok=True)
    frequency, gain = first_order(10.0)
    density = np.full_like(frequency, 1e-14)
    rows = "\n".join(f"{f:.10e} {g:.10e}" for f, g in zip(frequency, gain))
    (folder / "zcs_ac.dat").write_text(f"frequency gain\n{rows}\n")
    rows = "\n".join(f"{f:.10e} {d:.10e} {d * g * g:.10e}" for f, d, g in zip(frequency, density, gain))
    (folder / "zcs_noise.dat").write_text(f"frequency inoise_spectrum onoise_spectrum\n{rows}\n")
    text = (CASES / "noise_parts.txt").read_text()
    (folder / "zcs_parts.txt").write_text(text.replace("= 2.4488799174e-05", f"= {negative:.10e}"))


def test_negative_device_noise(tmp_path):
    """A device with negative noise is counted against the output total; above 1e-3 of it the run fails."""
    write_run(tmp_path / "small", -7.4775640629e-11)
    values = model_bench.noise_run(tmp_path / "small", "zcs")
    assert values["negative_share"] == pytest.approx(1e-7, rel=1e-6)
    assert values["negative_devices"] == ["m.xzcs.xm9a"]
    assert values["rms_v"] == pytest.approx(math.sqrt(1e-14 * 0.5 * math.pi * CORNER), rel=5e-3)

    write_run(tmp_path / "large", -2.4488799174e-05)
    with pytest.raises(model_bench.BenchError, match="negative sign"):
        model_bench.noise_run(tmp_path / "large", "zcs")


def test_missing_summary_fails(tmp_path):
    with pytest.raises(WaveformError):
        model_params.noise_parts(tmp_path / "parts.txt")
    (tmp_path / "parts.txt").write_text("")
    with pytest.raises(WaveformError, match="totals"):
        model_params.noise_parts(tmp_path / "parts.txt")


#------------------------------------------------------------------------------
# Effect on the model
#------------------------------------------------------------------------------

def test_gaussian_average_of_the_detector_drop():
    """Lossless and slow, a drop x leaves a peak 2 - x and extracts from 2 - 2x (VP0 = 1), so
    eta(x) = (2 - 2x)^2 / (2 - x)^2. Its mean over x ~ N(x0, s^2) is the 40-point Gauss-Hermite
    average, and its spread is s |eta'(x0)|."""
    drop, noise = 0.2, 0.05
    parameters = lossless(detect_drop_v=drop, detect_noise_v=noise, zcs_noise_v=1e-3)

    def eta(x):
        return (2 - 2 * x) ** 2 / (2 - x) ** 2

    nodes, weights = np.polynomial.hermite_e.hermegauss(40)
    mean = float(np.sum(weights * eta(drop + noise * nodes)) / np.sum(weights))
    slope = -2 / (2 - drop) ** 2 * 2 * (2 - 2 * drop) / (2 - drop)
    values = model.noise_effect(parameters, 1.0, rci=False)
    assert values["eta"] == pytest.approx(eta(drop), rel=1e-6)
    assert values["eta_mean"] - values["eta"] == pytest.approx(mean - eta(drop), rel=1e-2)
    assert values["eta_spread"] == pytest.approx(abs(slope) * noise, rel=1e-2)


def test_no_noise_moves_nothing():
    parameters = lossless(detect_drop_v=0.2)
    values = model.noise_effect(parameters, 1.0, rci=False)
    assert values["eta_mean"] == values["eta"]
    assert values["eta_spread"] == 0.0
    with pytest.raises(model.ModelError):
        model.noise_effect(lossless(zcs_noise_v=math.nan), 1.0, rci=False)


def test_loss_shares_with_inversion():
    """k = 0.8 and the NVC level VT: inversion loses VT^2 (1 - k^2) of the peak's Vpk^2 = (2 VP0 + k VT)^2,
    the piezo keeps k^2 VT^2, and storage the rest."""
    k, level = 0.8, 1.3
    shares = model.loss_shares(model.figures(lossless(inversion_k=k), 1.0, rci=True))
    peak = (2.0 + k * level) ** 2
    assert shares["inversion"] == pytest.approx(level ** 2 * (1 - k * k) / peak, rel=1e-6)
    assert shares["kept"] == pytest.approx(k * k * level ** 2 / peak, rel=1e-6)
    assert shares["delivered"] == pytest.approx(1 - level ** 2 / peak, rel=1e-6)
    assert sum(shares.values()) == pytest.approx(1.0, rel=1e-9)
