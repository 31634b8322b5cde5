"""Known answers of the tone fit and the top post."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))
from test_meas_support import ngspice, post  # noqa: E402

from meas import MeasError  # noqa: E402
from meas.tone import tone_fit  # noqa: E402
from meas.waves import read_wrdata  # noqa: E402

F = 2.45e9


def nonuniform_times(t_stop, n, seed=1):
    """Sorted time points of random spacing (fixed seed), both ends included."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, n)
    return np.concatenate(([0.0], np.cumsum(steps) / np.sum(steps) * t_stop))


def test_known_sine_on_nonuniform_points():
    t = nonuniform_times(4e-9, 600)
    assert np.std(np.diff(t)) > 0.3 * np.mean(np.diff(t))
    y = 0.3 + 0.123 * np.cos(2 * np.pi * F * t + 0.7) + 0.04 * np.cos(2 * np.pi * 3 * F * t)
    amp, phase, dc = tone_fit(t, y, F, 0.5e-9, 3.9e-9)
    assert amp == pytest.approx(0.123, rel=1e-3)
    assert phase == pytest.approx(0.7, abs=1e-3)
    assert dc == pytest.approx(0.3, abs=1e-4)


def test_window_of_less_than_two_periods_fails():
    t = nonuniform_times(4e-9, 600)
    with pytest.raises(MeasError, match="periods"):
        tone_fit(t, np.sin(2 * np.pi * F * t), F, 1e-9, 1.5e-9)


def test_coarse_time_step_fails():
    t = np.linspace(0, 4e-9, 40)   # 100 ps steps, a quarter of the period
    with pytest.raises(MeasError, match="coarser"):
        tone_fit(t, np.sin(2 * np.pi * F * t), F, 0.5e-9, 3.5e-9)


def test_top_gain_of_a_resistive_path(tmp_path):
    ngspice(tmp_path, "tone.cir")
    t = read_wrdata(tmp_path / "top.txt").scale
    assert np.max(np.diff(t)) > 10 * np.min(np.diff(t))   # the simulator's own, uneven, points
    fig = post(tmp_path, "top", "--from", "1n", "--to", "3n").figures
    assert fig["out_amp_mv"] == pytest.approx(200 / 3, abs=0.01)
    assert fig["gain_db"] == pytest.approx(20 * np.log10((0.2 / 3) / 0.1), abs=1e-3)


def test_top_window_beyond_the_run_fails(tmp_path):
    ngspice(tmp_path, "tone.cir")
    res = post(tmp_path, "top", "--from", "1n", "--to", "5n")
    assert res.returncode != 0 and "outside the data" in res.stderr
