"""Known answers of the datasheet's curves (meas.curves), from real ngspice runs of tests/cases decks,
and their failures on missing or garbled input."""
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))
from test_meas_noise import T_290_C, line_loss  # noqa: E402
from test_meas_sparam import mu_of, s_from_y, y_asym  # noqa: E402
from test_meas_support import CASES, ngspice  # noqa: E402

from meas import MeasError, curves, noise  # noqa: E402

BAND = (2.4e9, 2.4835e9)
WIDE = (0.1e9, 20e9)
# the line deck swept as benches/noise.cir sweeps: 2.2 to 2.7 GHz in 10 MHz steps, on both analyses
SWEEP = [("ac lin 1 2.45e9 2.45e9", "ac lin 51 2.2e9 2.7e9"),
         ("noise v(p2) Vs lin 3 2.44e9 2.46e9", "noise v(p2) Vs lin 51 2.2e9 2.7e9")]


@pytest.fixture(scope="module")
def asym(tmp_path_factory):
    return ngspice(tmp_path_factory.mktemp("asym"), "asym.cir")


@pytest.fixture(scope="module")
def line(tmp_path_factory):
    return ngspice(tmp_path_factory.mktemp("line"), "line.cir", edits=SWEEP)


def test_s_params_of_an_asymmetric_two_port(asym):
    f, p = curves.s_params(asym, "sp_band", BAND)
    s = s_from_y(y_asym(f))
    assert len(f) == 168
    for name, (k, j) in {"s11": (0, 0), "s21": (1, 0), "s12": (0, 1), "s22": (1, 1)}.items():
        assert np.allclose(p[name], s[:, k, j], rtol=1e-6, atol=1e-9), name
    assert not np.allclose(abs(p["s21"]), abs(p["s12"]), rtol=0.1)


def test_mu_of_an_asymmetric_two_port(asym):
    f, m = curves.mu(asym, "sp_wide", WIDE)
    assert np.allclose(m, mu_of(s_from_y(y_asym(f))), rtol=1e-6)


def test_s_params_span_not_covered_fails(asym):
    with pytest.raises(MeasError, match="does not cover"):
        curves.s_params(asym, "sp_band", (1.5e9, 3.5e9))


def test_noise_figure_of_a_lossy_line_is_its_loss_at_290_k(line):
    f, ftot = curves.noise_figure(line, noise.kelvin(T_290_C))
    assert len(f) == 51 and f[0] == pytest.approx(2.2e9) and f[-1] == pytest.approx(2.7e9)
    loss = np.array([line_loss(fk) for fk in f])
    assert np.allclose(ftot, loss, rtol=1e-5)
    # the loss moves over the sweep: a curve taken at one frequency would not pass
    assert abs(10 * np.log10(loss[0] / loss[25])) > 1e-3


def test_noise_figure_hot_board(line):
    f, ftot = curves.noise_figure(line, noise.kelvin(85))
    expect = np.array([1 + (line_loss(fk) - 1) * (85 + 273.15) / 290 for fk in f])
    assert np.allclose(ftot, expect, rtol=1e-5)
    assert np.all(ftot > np.array([line_loss(fk) for fk in f]) + 0.02)


def test_noise_figure_on_different_points_fails(tmp_path):
    ngspice(tmp_path, "line.cir", edits=[SWEEP[0], (SWEEP[1][0], "noise v(p2) Vs lin 26 2.2e9 2.7e9")])
    with pytest.raises(MeasError, match="different frequency points"):
        curves.noise_figure(tmp_path, 300.0)


@pytest.mark.parametrize("name", ["noise.txt", "net_p1.txt", "net_p2.txt"])
def test_noise_figure_missing_file_fails(line, tmp_path, name):
    run = shutil.copytree(line, tmp_path / "run")
    (run / name).unlink()
    with pytest.raises(MeasError, match=name.replace(".", r"\.") + ": missing"):
        curves.noise_figure(run, 300.0)


def test_run_temperature(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text("* run at slow_cold, 1.08 V, -20 C\n.option seed=1\n.temp -20\n.param vdd=1.08\n")
    assert curves.run_temperature(path) == -20.0


@pytest.mark.parametrize("text", ["* no temperature\n", ".temp 27\n.temp 85\n", ".temp warm\n",
                                  ".temp\n"])
def test_run_temperature_bad(tmp_path, text):
    path = tmp_path / "run.sp"
    path.write_text(text)
    with pytest.raises(MeasError):
        curves.run_temperature(path)


def test_run_temperature_missing(tmp_path):
    with pytest.raises(MeasError, match="missing"):
        curves.run_temperature(tmp_path / "run.sp")


def test_detector_step_file():
    cols = curves.read_detector_step(CASES / "detector_step.txt")
    assert list(cols["pin_dbm"]) == [-40, -35, -30, -25, -20, -15]
    assert cols["step_mv"][3] == 9.0 and cols["amplitude_mv"][3] == 17.783
    assert cols["step_mv"][0] == 0.285 and cols["step_mv"][-1] == 62.0


def test_detector_step_columns_by_name_and_sorted(tmp_path):
    path = tmp_path / "detector_step.txt"
    path.write_text("# pin_dbm amplitude_mv step_mv\n-20 31.6 28\n-30 10 2.8\n")
    cols = curves.read_detector_step(path)
    assert list(cols["pin_dbm"]) == [-30, -20]
    assert list(cols["step_mv"]) == [2.8, 28]
    assert list(cols["amplitude_mv"]) == [10, 31.6]


def test_detector_step_column_line_after_a_comment(tmp_path):
    path = tmp_path / "detector_step.txt"
    path.write_text("# the step at corner tt\n# amplitude_mv step_mv pin_dbm\n10 2.8 -30\n31.6 28 -20\n")
    cols = curves.read_detector_step(path)
    assert list(cols["step_mv"]) == [2.8, 28] and list(cols["pin_dbm"]) == [-30, -20]


BAD_DETECTOR = {
    "empty": "",
    "no header": "17.8 9.0 -25\n31.6 28.5 -20\n",
    "wrong header": "# amplitude_mv step pin_dbm\n17.8 9.0 -25\n31.6 28.5 -20\n",
    "header after a point": "# points\n17.8 9.0 -25\n# amplitude_mv step_mv pin_dbm\n31.6 28.5 -20\n",
    "garbled": "# amplitude_mv step_mv pin_dbm\n17.8 9.x -25\n31.6 28.5 -20\n",
    "short line": "# amplitude_mv step_mv pin_dbm\n17.8 9.0\n31.6 28.5 -20\n",
    "nan": "# amplitude_mv step_mv pin_dbm\n17.8 nan -25\n31.6 28.5 -20\n",
    "one point": "# amplitude_mv step_mv pin_dbm\n17.8 9.0 -25\n",
    "truncated": "# amplitude_mv step_mv pin_dbm\n17.8 9.0 -25\n31.6 28.5 -2",
    "power twice": "# amplitude_mv step_mv pin_dbm\n17.8 9.0 -25\n17.8 9.1 -25\n",
    "blank line": "# amplitude_mv step_mv pin_dbm\n17.8 9.0 -25\n\n31.6 28.5 -20\n",
}


@pytest.mark.parametrize("how", sorted(BAD_DETECTOR))
def test_detector_step_bad_file_fails(tmp_path, how):
    path = tmp_path / "detector_step.txt"
    path.write_text(BAD_DETECTOR[how])
    with pytest.raises(MeasError, match="detector_step.txt"):
        curves.read_detector_step(path)


def test_detector_step_missing_file_names_it(tmp_path):
    with pytest.raises(MeasError, match=r"detector_step\.txt: missing"):
        curves.read_detector_step(tmp_path / "detector_step.txt")


POST_CMD = ("cd /work/x && bash -e -o pipefail -c 'python3 -m meas.post startup --case exp --event pd "
            "200n --case step --event vdd98'\n")


def test_startup_post_args(tmp_path):
    path = tmp_path / "post.log.cmd"
    path.write_text(POST_CMD)
    assert curves.startup_post_args(path) == ["--case", "exp", "--event", "pd", "200n",
                                              "--case", "step", "--event", "vdd98"]


@pytest.mark.parametrize("text", ["", "cd /x && bash -c 'python3 -m meas.post sparam'\n",
                                  "cd /x && bash -c 'python3 -m meas.post startup --case a\n"])
def test_startup_post_args_bad(tmp_path, text):
    path = tmp_path / "post.log.cmd"
    path.write_text(text)
    with pytest.raises(MeasError):
        curves.startup_post_args(path)


@pytest.fixture(scope="module")
def startup_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("startup")
    for deck in ("startup_exp.cir", "startup_step.cir"):
        ngspice(folder, deck)
    return folder


@pytest.mark.parametrize("order", ["exp first", "step first"])
def test_startup_cases_known_settling(startup_run, order):
    exp = ["--case", "exp", "--event", "pd", "200n"]
    step = ["--case", "step", "--event", "vdd98"]
    cases = {c.name: c for c in curves.startup(startup_run, exp + step if order == "exp first"
                                               else step + exp)}
    assert cases["exp"].t_event == pytest.approx(200e-9)
    assert cases["exp"].settle == pytest.approx(50e-9 * np.log(50), abs=0.2e-9)
    assert cases["exp"].final == pytest.approx(1e-3, rel=1e-4)
    assert cases["step"].t_event == pytest.approx(1080e-9, abs=0.2e-9)
    assert cases["step"].settle == pytest.approx(518e-9, abs=0.2e-9)
    assert cases["step"].final == pytest.approx(1e-3, rel=1e-4)


def test_startup_missing_case_file_fails(startup_run):
    with pytest.raises(MeasError, match=r"startup_ramp\.txt: missing"):
        curves.startup(startup_run, ["--case", "ramp", "--event", "vdd98"])


def test_extracted_cells():
    extracted, schematic = curves.extracted_cells(CASES / "cells_sample.spice")
    assert extracted == ["rfpad", "lna"]
    assert schematic == ["testmux"]


def test_extracted_cells_missing_or_empty(tmp_path):
    with pytest.raises(MeasError, match="missing"):
        curves.extracted_cells(tmp_path / "cells.spice")
    (tmp_path / "cells.spice").write_text("* nothing here\n")
    with pytest.raises(MeasError, match="no cell"):
        curves.extracted_cells(tmp_path / "cells.spice")
