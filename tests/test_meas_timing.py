"""Known answers of window means, worst-of, the detector post and the start-up post."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))
from test_meas_support import ngspice, post  # noqa: E402

from meas import MeasError  # noqa: E402
from meas.timing import settle_time  # noqa: E402
from meas.waves import read_wrdata  # noqa: E402
from meas.window import window_mean, worst  # noqa: E402


@pytest.fixture(scope="module")
def det(tmp_path_factory):
    return ngspice(tmp_path_factory.mktemp("det"), "detector.cir")


@pytest.fixture(scope="module")
def startup(tmp_path_factory):
    folder = tmp_path_factory.mktemp("startup")
    for deck in ("startup_exp.cir", "startup_step.cir", "startup_ramp.cir"):
        ngspice(folder, deck)
    return folder


@pytest.mark.parametrize("values, sense, index", [
    ([9.0, 1.0, 2.0, 3.0], "max", 0), ([1.0, 2.0, 3.0, 9.0], "max", 3),
    ([-9.0, 1.0, 2.0], "min", 0), ([1.0, 2.0, -9.0], "min", 2)])
def test_worst_first_and_last(values, sense, index):
    assert worst(values, sense) == (index, values[index])


def test_worst_of_nothing_fails():
    with pytest.raises(MeasError):
        worst([], "max")


def test_window_mean_across_an_edge(det):
    w = read_wrdata(det / "det.txt", scale="time", need=("v(test)",))
    t, v = w.scale, w["v(test)"]
    # 0.1 V for 0.5 us, the 10 ns edge at its mean 0.101 V, 0.102 V for 0.49 us
    expect = (0.1 * 0.5 + 0.101 * 0.01 + 0.102 * 0.49) / 1.0
    assert window_mean(t, v, 0.5e-6, 1.5e-6) == pytest.approx(expect, abs=1e-9)
    # the simulator crowds points at the edge: a plain average of the samples would be wrong
    inside = (t >= 0.5e-6) & (t <= 1.5e-6)
    assert abs(np.mean(v[inside]) - expect) > 1e-5


def test_detector_step_and_zero_shift(det):
    fig = post(det, "detector", "--zero-off", "0.2u", "0.9u", "--zero", "1.2u", "1.9u",
               "--rf", "2.2u", "2.9u").figures
    assert fig["step_mv"] == pytest.approx(248.0, abs=1e-6)
    assert fig["zero_shift_mv"] == pytest.approx(2.0, abs=1e-6)
    assert fig["zero_shift_pct"] == pytest.approx(100 * 2 / 248, abs=1e-6)


def test_detector_window_past_the_run_fails(det):
    res = post(det, "detector", "--zero-off", "0.2u", "0.9u", "--zero", "1.2u", "1.9u",
               "--rf", "2.2u", "3.5u")
    assert res.returncode != 0 and "outside the data" in res.stderr


def test_settle_of_a_known_exponential():
    tau, t0 = 20e-9, 100e-9
    t = np.sort(np.concatenate((np.linspace(0, 1e-6, 3001), [t0])))
    y = np.where(t < t0, 0.0, 1e-3 * (1 - np.exp(-(t - t0) / tau)))
    assert settle_time(t, y, t0) == pytest.approx(tau * np.log(50), rel=2e-3)


def test_settle_of_a_falling_step_with_a_known_edge():
    # 2 mA falling linearly to 1 mA between 300 and 400 ns: outside the 2% band until 398 ns
    t = np.linspace(0, 1e-6, 1001)
    y = np.interp(t, [0, 300e-9, 400e-9, 1e-6], [2e-3, 2e-3, 1e-3, 1e-3])
    assert settle_time(t, y, 100e-9) == pytest.approx(298e-9, rel=1e-6)


def test_settled_before_the_event_counts_zero_and_says_so(capsys):
    t = np.linspace(0, 1e-6, 101)
    assert settle_time(t, np.full_like(t, 1e-3), 500e-9) == 0.0
    assert "before the event" in capsys.readouterr().err


def test_ringing_to_the_end_never_settles():
    t = np.linspace(0, 1e-6, 2001)
    y = 1e-3 * (1 + 0.1 * np.sin(2 * np.pi * 50e6 * t))
    with pytest.raises(MeasError, match="never settles"):
        settle_time(t, y, 0.0)


@pytest.mark.parametrize("order", ["exp first", "step first"])
def test_startup_cases_and_the_worst(startup, order):
    exp = ["--case", "exp", "--event", "pd", "200n"]
    step = ["--case", "step", "--event", "vdd98"]
    args = exp + step if order == "exp first" else step + exp
    fig = post(startup, "startup", *args).figures
    assert fig["settle_exp_ns"] == pytest.approx(50 * np.log(50), abs=0.2)
    assert fig["settle_step_ns"] == pytest.approx(1598 - 1080, abs=0.2)
    assert fig["settle_ns"] == fig["settle_step_ns"]
    assert fig["supply_peak_exp_ma"] == pytest.approx(5.0, rel=1e-6)
    assert fig["supply_peak_step_ma"] == pytest.approx(2.0, rel=1e-6)


def test_startup_never_settling_case_fails(startup):
    res = post(startup, "startup", "--case", "exp", "--event", "pd", "200n",
               "--case", "ramp", "--event", "pd", "0")
    assert res.returncode != 0 and "never settles" in res.stderr


@pytest.mark.parametrize("args", [[], ["--case", "exp"], ["--case", "exp", "--event", "pd"],
                                  ["--case", "exp", "--event", "late", "1n"],
                                  ["--case", "exp", "--event", "pd", "5u"]])
def test_startup_bad_command_lines_fail(startup, args):
    res = post(startup, "startup", *args)
    assert res.returncode != 0 and res.stderr
