"""meas.modes: the TEST pad's readings in the modes bench's windows, held to each state."""
import math

import numpy as np
import pytest

from test_meas_support import post
from meas import MeasError, modes

TAU = modes.TAU_PROBE


def record(folder, t, test, vmon, vdet):
    """A modes.txt as the deck writes it (wrdata, wr_singlescale, wr_vecnames)."""
    lines = [" time            v(test)         vmon            vdet           "]
    lines += [f" {a:.10e}  {b:.10e}  {c:.10e}  {d:.10e} " for a, b, c, d in zip(t, test, vmon, vdet)]
    (folder / "modes.txt").write_text("\n".join(lines) + "\n")


def windows(folder, rows):
    path = folder / "windows.txt"
    path.write_text("# name kind from to\n" + "".join(f"{n} {k} {a:g} {b:g}\n" for n, k, a, b in rows))
    return path


def sequence():
    """0-10 us BIAS (TEST = VMON = 0.5 V), 10-20 us DET_ZERO (0.29 V), 20-30 us DET_RF (0.30 V),
    then TEST left alone from 30 us: the probe lets its 0.30 V go with its own time constant."""
    t = np.linspace(0, 40e-6, 40001)
    vmon = np.full_like(t, 0.5)
    vdet = np.where(t < 20e-6, 0.29, 0.30)
    test = np.where(t < 10e-6, 0.5, vdet)
    test = np.where(t >= 30e-6, 0.30 * np.exp(-(t - 30e-6) / TAU), test)
    return t, test, vmon, vdet


ROWS = [("bias", "vmon", 5e-6, 10e-6), ("zero", "zero", 15e-6, 20e-6), ("rf", "rf", 25e-6, 30e-6),
        ("normal", "isolated", 30e-6, 38e-6)]


def test_right_readings_give_no_error():
    t, test, vmon, vdet = sequence()
    results = modes.judge(t, test, vmon, vdet, [(n, k, a, b) for n, k, a, b in ROWS])
    assert [ok for *_, ok, _ in results] == [True] * 4
    assert results[2][2] == pytest.approx(0.30, abs=1e-6)


def test_a_driven_pad_in_normal_is_an_error():
    t, test, vmon, vdet = sequence()
    test = np.where(t >= 30e-6, 0.30, test)          # still driven by VDET
    results = modes.judge(t, test, vmon, vdet, ROWS)
    assert [ok for *_, ok, _ in results] == [True, True, True, False]


def test_a_pad_decaying_twice_as_fast_is_no_probe_alone():
    t, test, vmon, vdet = sequence()
    test = np.where(t >= 30e-6, 0.30 * np.exp(-(t - 30e-6) / (TAU / 2)), test)
    assert not modes.judge(t, test, vmon, vdet, ROWS)[3][3]


def test_a_pad_at_rest_is_isolated():
    t, test, vmon, vdet = sequence()
    test = np.where(t >= 30e-6, 0.002, test)
    assert modes.judge(t, test, vmon, vdet, ROWS)[3][3]


def test_reading_off_its_source_by_20_mv_is_an_error():
    t, test, vmon, vdet = sequence()
    test = np.where(t < 10e-6, 0.48, test)
    assert [ok for *_, ok, _ in modes.judge(t, test, vmon, vdet, ROWS)] == [False, True, True, True]


@pytest.mark.parametrize("zero, rf, ok", [
    (0.290, 0.300, True),      # a 10 mV step
    (0.290, 0.293, False),     # 3 mV: under the specification's 5 mV
    (0.300, 0.290, False),     # the states swapped: the step has the wrong sign
])
def test_rf_step_over_zero(zero, rf, ok):
    t, test, vmon, vdet = sequence()
    vdet = np.where(t < 20e-6, zero, rf)
    test = np.where((t >= 10e-6) & (t < 30e-6), vdet, test)
    assert modes.judge(t, test, vmon, vdet, ROWS)[2][3] is ok


def test_rf_needs_a_zero_before_it():
    t, test, vmon, vdet = sequence()
    with pytest.raises(MeasError, match="zero window before"):
        modes.judge(t, test, vmon, vdet, [ROWS[2]])


def test_post_counts_the_wrong_windows(tmp_path):
    t, test, vmon, vdet = sequence()
    test = np.where(t >= 30e-6, 0.30, test)
    record(tmp_path, t, test, vmon, vdet)
    figs = post(tmp_path, "modes", "--windows", str(windows(tmp_path, ROWS))).figures
    assert figs["mode_errors"] == 1
    assert figs["bias_mv"] == pytest.approx(500, abs=0.05)    # the edge at 10 us shares the last step


@pytest.mark.parametrize("text, says", [
    ("bias vmon 5e-6\n", "expected"),
    ("bias driven 5e-6 10e-6\n", "expected"),
    ("bias vmon 10e-6 5e-6\n", "empty or reversed"),
    ("bias vmon 5e-6 abc\n", "not a number"),
    ("# nothing\n", "no window"),
])
def test_garbled_windows_fail(tmp_path, text, says):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(MeasError, match=says):
        modes.read_windows(str(path))


def test_missing_record_fails(tmp_path):
    res = post(tmp_path, "modes", "--windows", str(windows(tmp_path, ROWS)))
    assert res.returncode == 2 and "modes.txt" in res.stderr


def test_window_outside_the_record_fails(tmp_path):
    t, test, vmon, vdet = sequence()
    record(tmp_path, t, test, vmon, vdet)
    res = post(tmp_path, "modes", "--windows", str(windows(tmp_path, [("late", "vmon", 39e-6, 41e-6)])))
    assert res.returncode == 2 and "outside the data" in res.stderr


def test_missing_windows_file_fails(tmp_path):
    t, test, vmon, vdet = sequence()
    record(tmp_path, t, test, vmon, vdet)
    res = post(tmp_path, "modes", "--windows", str(tmp_path / "none.txt"))
    assert res.returncode == 2 and "none.txt" in res.stderr
