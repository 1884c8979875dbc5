"""Tests of tools/pwm_wave.py, the cal bench's PWM stimulus."""
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import pwm_wave  # noqa: E402

TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "pwm_wave.py")


def mean_level(pts, t0, t1):
    """Mean of the piecewise-linear wave over [t0, t1]."""
    t = np.array([p[0] for p in pts])
    v = np.array([p[1] for p in pts], dtype=float)
    grid = np.linspace(t0, t1, 200001)
    return np.interp(grid, t, v).mean()


def test_window_duties_known_answer():
    per, edge = 250e-9, 0.5e-9
    pts = pwm_wave.pwm_points(per, edge, [(0.5, 4), (0.1, 4), (0.9, 4)])
    # each window's mean level is its duty: equal edges add as much as they take
    assert mean_level(pts, 0, 4 * per) == pytest.approx(0.5, abs=1e-3)
    assert mean_level(pts, 4 * per, 8 * per) == pytest.approx(0.1, abs=1e-3)
    assert mean_level(pts, 8 * per, 12 * per) == pytest.approx(0.9, abs=1e-3)


def test_rising_edges_on_the_carrier_grid():
    per, edge = 250e-9, 0.5e-9
    pts = pwm_wave.pwm_points(per, edge, [(0.1, 3)])
    rises = [t for (t, v), (t2, v2) in zip(pts, pts[1:]) if v == 0 and v2 == 1]
    assert rises == pytest.approx([0.0, per, 2 * per])
    # the falling edge starts 25 ns (10%) after each rising edge, not 225 ns
    falls = [t for (t, v), (t2, v2) in zip(pts, pts[1:]) if v == 1 and v2 == 0]
    assert falls[0] == pytest.approx(25e-9)


@pytest.mark.parametrize("segs", [[], [(0.0, 2)], [(1.2, 2)], [(0.001, 2)]])
def test_bad_segments_fail(segs):
    with pytest.raises(ValueError):
        pwm_wave.pwm_points(250e-9, 0.5e-9, segs)


def test_garbled_window_list_fails():
    r = subprocess.run([sys.executable, TOOL, "--windows", "0.1:x"], capture_output=True)
    assert r.returncode != 0


def test_committed_stimulus_is_current():
    here = os.path.join(os.path.dirname(__file__), "..")
    out = subprocess.run([sys.executable, TOOL], capture_output=True, text=True, check=True).stdout
    with open(os.path.join(here, "benches", "cal_pwm.inc")) as f:
        assert f.read() == out
