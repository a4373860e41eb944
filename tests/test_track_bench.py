#==============================================================================
# test_track_bench.py  phase margin of the track bench on known loops
#==============================================================================

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
DECK = ROOT / "benches" / "track.sp"
LOOP = Path(__file__).parent / "cases" / "track_loop.spice"
HOLD_F = 1e-9
CROSSOVER_HZ = 1e3

def loop_values(pole_ratio):
    """gm and pole capacitor that put |T| = 1 at 1 kHz with p2 = pole_ratio times it."""
    omega = 2 * math.pi * CROSSOVER_HZ
    gm = omega * HOLD_F * math.sqrt(1 + 1 / pole_ratio ** 2)
    return gm, 1 / (pole_ratio * omega)


def run(tmp_path, gm, c_pole, preset_high=False):
    title, body = DECK.read_text().split("\n", 1)
    values = ".param gm_loop=%g c_pole=%g r_preset=%g r_preset_high=%g\n" % (
        gm, c_pole, 1e12 if preset_high else 1, 1 if preset_high else 1e12)
    deck = tmp_path / "track.sp"
    deck.write_text(title + "\n" + values + ".include %s\n" % LOOP + body)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    margin = re.findall(r"^pm_deg = ([-\d.e+]+)", done.stdout, re.M)
    crossing = re.findall(r"^fc_hz\s*=\s*([-\d.e+]+)", done.stdout, re.M)
    return (float(margin[0]) if margin else None), (float(crossing[0]) if crossing else None)


@pytest.mark.parametrize("pole_ratio, expected", [(1.0, 45.0), (2.0, 90 - math.degrees(math.atan(0.5)))])
def test_margin_of_a_two_pole_loop(tmp_path, pole_ratio, expected):
    gm, c_pole = loop_values(pole_ratio)
    margin, crossing = run(tmp_path, gm, c_pole)
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossing == pytest.approx(CROSSOVER_HZ, rel=0.02)


def test_doubled_gain_moves_the_margin(tmp_path):
    gm, c_pole = loop_values(1.0)
    margin, crossing = run(tmp_path, 2 * gm, c_pole)
    # |T| = 1 at x = w/p2 with x^2 (1 + x^2) = 8, so x = 1.540
    x = math.sqrt((math.sqrt(33) - 1) / 2)
    assert margin == pytest.approx(90 - math.degrees(math.atan(x)), abs=0.5)
    assert crossing == pytest.approx(x * CROSSOVER_HZ, rel=0.02)


def test_no_margin_away_from_rest(tmp_path):
    gm, c_pole = loop_values(2.0)
    margin, _ = run(tmp_path, gm, c_pole, preset_high=True)
    assert margin is None


def test_no_margin_without_a_crossing(tmp_path):
    # crossover near 100 MHz, above the sweep
    gm, c_pole = loop_values(2.0)
    margin, _ = run(tmp_path, 1e5 * gm, c_pole / 1e5)
    assert margin is None
