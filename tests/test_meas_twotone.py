"""Known answers of the two-tone measurement: the lines of a cubic, its intercept, and its refusals."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))
from test_meas_support import ngspice  # noqa: E402

from meas import MeasError, twotone  # noqa: E402
from meas.waves import read_wrdata  # noqa: E402

F_LOW, F_HIGH = 2.44e9, 2.46e9
W_LOW, W_HIGH = 2 * np.pi * F_LOW, 2 * np.pi * F_HIGH
SETTLE = 10e-9


def times(t_stop=60e-9, largest=5e-12, seed=3):
    """Time points of random spacing up to `largest` (fixed seed), both ends included."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3 * largest, largest, int(1.6 * t_stop / largest))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_stop], t_stop)


def cubic_record(amplitude, a3, t=None):
    t = times() if t is None else t
    x = amplitude * (np.cos(W_LOW * t) + np.cos(W_HIGH * t))
    return t, x + a3 * x ** 3


def powers(amplitudes):
    return {name: float(twotone.dbm(a)) for name, a in amplitudes.items()}


def test_dbm_of_a_known_sine():
    assert twotone.dbm(1.0) == pytest.approx(10.0)           # 10 mW into 50 ohm
    assert twotone.dbm(0.1, r_ohm=100) == pytest.approx(-13.0103, abs=1e-4)
    with pytest.raises(MeasError):
        twotone.dbm(0.0)


def test_cubic_gives_its_intercept():
    """y = x - x^3 / 30: products of 3/4 a3 A^3, an intercept at A = sqrt(4 / (3 a3)) = 6.32 V."""
    a3 = -1 / 30
    intercept_v = np.sqrt(4 / (3 * abs(a3)))
    levels = []
    for below_db in (40, 30):
        a = intercept_v * 10 ** (-below_db / 20)
        t, y = cubic_record(a, a3)
        lines = twotone.lines(t, y, F_LOW, F_HIGH, SETTLE)
        assert lines["im3_low"] == pytest.approx(0.75 * abs(a3) * a ** 3, rel=0.01)
        assert lines["im3_high"] == pytest.approx(0.75 * abs(a3) * a ** 3, rel=0.01)
        levels.append((float(twotone.dbm(a)), powers(lines)))
    found = twotone.intercept(levels)
    assert found["iip3_dbm"] == pytest.approx(float(twotone.dbm(intercept_v)), abs=0.2)
    assert found["tone_slope"] == pytest.approx(1.0, abs=0.01)
    assert found["im3_slope"] == pytest.approx(3.0, abs=0.01)


def test_cubic_in_ngspice(tmp_path):
    """tests/cases/twotone_cubic.cir at 0.1 V and 0.0316 V a tone: its intercept at 26.02 dBm."""
    levels = []
    for amplitude in ("0.1", "0.0316227766"):
        folder = tmp_path / amplitude
        folder.mkdir()
        ngspice(folder, "twotone_cubic.cir", [("sin(0 0.1 2.44e9 0)", f"sin(0 {amplitude} 2.44e9 0)"),
                                              ("sin(0 0.1 2.46e9 0)", f"sin(0 {amplitude} 2.46e9 0)")])
        w = read_wrdata(folder / "twotone.txt", scale="time", need=("v(out)",))
        lines = twotone.settled_lines(w.scale, w["v(out)"], F_LOW, F_HIGH, SETTLE, SETTLE / 2)
        assert lines == twotone.lines(w.scale, w["v(out)"], F_LOW, F_HIGH, SETTLE)
        levels.append((float(twotone.dbm(float(amplitude))), powers(lines)))
    found = twotone.intercept(levels)
    assert found["iip3_dbm"] == pytest.approx(26.0206, abs=0.2)
    assert found["im3_slope"] == pytest.approx(3.0, abs=0.02)


def planted(low=0.1, high=0.1, im3_low=1e-5, im3_high=1e-5):
    """Two tones and a product on each side, each of its own amplitude."""
    t = times()
    y = (low * np.cos(W_LOW * t) + high * np.cos(W_HIGH * t + 0.3)
         + im3_low * np.cos((2 * W_LOW - W_HIGH) * t + 1.1) + im3_high * np.cos((2 * W_HIGH - W_LOW) * t - 0.4))
    return t, y


def test_each_product_on_its_own_side():
    """Unequal products in both orders: 2 f_low - f_high is the lower one, whichever is larger."""
    for im3_low, im3_high in ((3e-4, 1e-4), (1e-4, 3e-4)):
        lines = twotone.lines(*planted(low=0.12, im3_low=im3_low, im3_high=im3_high), F_LOW, F_HIGH, SETTLE)
        assert lines["tone_low"] == pytest.approx(0.12, rel=1e-3)
        assert lines["tone_high"] == pytest.approx(0.1, rel=1e-3)
        assert lines["im3_low"] == pytest.approx(im3_low, rel=0.01)
        assert lines["im3_high"] == pytest.approx(im3_high, rel=0.01)


def level(pin, tone, im3_low, im3_high):
    return pin, {"tone_low": tone, "tone_high": tone, "im3_low": im3_low, "im3_high": im3_high}


@pytest.mark.parametrize("worse", ["low", "high"])
def test_intercept_takes_the_worse_side(worse):
    """Lines of slope 1 and 3: the side whose products are 2 dB higher meets its tone 1 dB lower."""
    other = "high" if worse == "low" else "low"
    lift = {worse: 2.0, other: 0.0}
    levels = [level(-40, -28, -94 + lift["low"], -94 + lift["high"]),
              level(-30, -18, -64 + lift["low"], -64 + lift["high"])]
    found = twotone.intercept(levels)
    assert found["side"] == worse
    assert found["iip3_dbm"] == pytest.approx(-8.0)
    assert found["sides"][other]["iip3_dbm"] == pytest.approx(-7.0)
    assert twotone.intercept(levels[::-1])["iip3_dbm"] == pytest.approx(-8.0)


def test_swapped_tones_fail():
    t, y = planted()
    with pytest.raises(MeasError, match="lower one must come first"):
        twotone.lines(t, y, F_HIGH, F_LOW, SETTLE)


def test_missing_tone_fails():
    for low, high in ((0.1, 0.0), (0.0, 0.1)):
        with pytest.raises(MeasError, match="missing"):
            twotone.lines(*planted(low=low, high=high), F_LOW, F_HIGH, SETTLE)


def test_coarse_step_fails():
    t, y = cubic_record(0.1, -1 / 30, times(largest=10e-12))
    assert np.max(np.diff(t)) > 6e-12
    with pytest.raises(MeasError, match="coarser"):
        twotone.lines(t, y, F_LOW, F_HIGH, SETTLE)


def test_tones_off_the_beat_fail():
    t, y = planted()
    with pytest.raises(MeasError, match="whole number of cycles"):
        twotone.lines(t, y, 2.4401e9, F_HIGH, 5e-9)


def test_window_past_the_record_fails():
    t, y = planted()
    with pytest.raises(MeasError, match="outside the data"):
        twotone.lines(t, y, F_LOW, F_HIGH, 20e-9)


def test_drifting_tone_is_not_settled():
    t, y = planted()
    twotone.settled_lines(t, y, F_LOW, F_HIGH, SETTLE, SETTLE / 2)
    drift = y + 0.05 * np.exp(-t / 10e-9) * np.cos(W_HIGH * t)
    with pytest.raises(MeasError, match="not settled"):
        twotone.settled_lines(t, drift, F_LOW, F_HIGH, SETTLE, SETTLE / 2)


@pytest.mark.parametrize("levels, says", [
    ([level(-40, -28, -94, -94)], "two levels"),
    ([level(-40, -28, -94, -94), level(-35, -23, -79, -79)], "less than 10 dB apart"),
    ([level(-40, -28, -94, -94), level(-30, -18, -44, -44)], "not the region"),          # slope 5
    ([level(-40, -28, -94, -94), level(-30, -23, -64, -64)], "not the region"),          # slope 0.5
])
def test_intercept_refuses(levels, says):
    with pytest.raises(MeasError, match=says):
        twotone.intercept(levels)


def test_garbled_or_missing_record_fails(tmp_path):
    with pytest.raises(MeasError, match="missing"):
        read_wrdata(tmp_path / "twotone.txt", scale="time", need=("v(out)",))
    (tmp_path / "twotone.txt").write_text("time v(out)\n0 0\n1e-12 x\n")
    with pytest.raises(MeasError, match="garbled"):
        read_wrdata(tmp_path / "twotone.txt", scale="time", need=("v(out)",))
