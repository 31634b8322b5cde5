"""Known answers of the S-parameter post, each from a real ngspice AC run of a deck in tests/cases."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))
from test_meas_support import ngspice, post  # noqa: E402

from meas import sparam  # noqa: E402
from meas.waves import read_wrdata  # noqa: E402

Z0 = 50.0
F_RF = 2.45e9


def y_asym(f, shunt="C", out="R"):
    """Y-matrix of the network in asym.cir (shunt 0.5 pF at port 1, or 20 nH in the variant; port 2's
    75 ohm alone, or in series with 2 pF or with 5 nH in the variants)."""
    w = 2 * np.pi * np.asarray(f, float)
    y1 = 1j * w * 0.5e-12 if shunt == "C" else 1 / (1j * w * 20e-9)
    z2 = {"R": 75 + 0j * w, "RC": 75 + 1 / (1j * w * 2e-12), "RL": 75 + 1j * w * 5e-9}[out]
    y = np.zeros((len(w), 2, 2), complex)
    y[:, 0, 0] = 1 / 100 + y1 + 1 / 200
    y[:, 0, 1] = -1 / 200
    y[:, 1, 0] = 20e-3 - 1 / 200
    y[:, 1, 1] = 1 / z2 + 1 / 200
    return y


def s_from_y(y):
    """S = (I - Z0 Y)(I + Z0 Y)^-1 for equal real reference impedances, written out independently."""
    eye = np.eye(2)
    return np.array([(eye - Z0 * yk) @ np.linalg.inv(eye + Z0 * yk) for yk in y])


def db(x):
    return 20 * np.log10(np.abs(x))


def mu_of(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    d = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - d * np.conj(s11)) + abs(s12 * s21))


BAND = np.linspace(2.4e9, 2.4835e9, 168)
WIDE = np.linspace(0.1e9, 20e9, 200)


@pytest.fixture(scope="module")
def asym(tmp_path_factory):
    return ngspice(tmp_path_factory.mktemp("asym"), "asym.cir")


def test_load_100_ohm_gives_one_third(tmp_path):
    ngspice(tmp_path, "load100.cir")
    w = read_wrdata(tmp_path / "load100.txt", scale="frequency", need=("v1", "i1"))
    a, b = sparam.port_waves(w["v1"], w["i1"])
    np.testing.assert_allclose(b / a, 1 / 3, atol=1e-7)
    assert sparam.reflection(100.0) == pytest.approx(1 / 3)


def test_matched_3db_pad(tmp_path):
    ngspice(tmp_path, "pad3db.cir")
    fig = post(tmp_path, "sparam").figures
    assert fig["s21_db"] == pytest.approx(-3.0103, abs=1e-3)
    assert fig["s12_db"] == pytest.approx(-3.0103, abs=1e-3)
    assert fig["s11_db"] < -100 and fig["s22_db"] < -100 and fig["s11_max_db"] < -100
    # matched and reciprocal: mu = 1 / |S12 S21| = 2
    assert fig["mu_min"] == pytest.approx(2.0, rel=1e-5)


def test_asymmetric_two_port(asym):
    fig = post(asym, "sparam").figures
    s = s_from_y(y_asym([F_RF]))[0]
    assert fig["s11_db"] == pytest.approx(db(s[0, 0]), abs=1e-3)
    assert fig["s21_db"] == pytest.approx(db(s[1, 0]), abs=1e-3)
    assert fig["s12_db"] == pytest.approx(db(s[0, 1]), abs=1e-3)
    assert fig["s22_db"] == pytest.approx(db(s[1, 1]), abs=1e-3)
    # the network is far from symmetric: a swap of the ports cannot pass the lines above
    assert abs(fig["s21_db"] - fig["s12_db"]) > 5 and abs(fig["s11_db"] - fig["s22_db"]) > 5


def test_asymmetric_stability(asym):
    fig = post(asym, "sparam").figures
    assert fig["mu_min"] == pytest.approx(np.min(mu_of(s_from_y(y_asym(WIDE)))), rel=1e-4)


@pytest.mark.parametrize("out, edit, worst_at", [
    ("RC", "C2 r2 0 2p", 0), ("RL", "L2 r2 0 5n", -1)])
def test_s_parameters_where_mu_is_least(tmp_path, out, edit, worst_at):
    # port 2's resistor behind a capacitor loses its conductance at the sweep's bottom, behind an
    # inductor at its top: the least mu, and the S-parameters printed with it, move with it
    ngspice(tmp_path, "asym.cir", [("R2 2 0 75", "R2 2 r2 75\n" + edit)])
    s = s_from_y(y_asym(WIDE, out=out))
    m = mu_of(s)
    k = int(np.argmin(m))
    assert k == (len(WIDE) - 1 if worst_at == -1 else 0)
    fig = post(tmp_path, "sparam").figures
    assert fig["mu_min"] == pytest.approx(m[k], rel=1e-4)
    assert fig["mu_min_ghz"] == pytest.approx(WIDE[k] / 1e9, rel=1e-6)
    assert fig["mu_min_s11_abs"] == pytest.approx(abs(s[k, 0, 0]), rel=1e-4)
    assert fig["mu_min_s22_abs"] == pytest.approx(abs(s[k, 1, 1]), rel=1e-4)
    assert fig["mu_min_s12s21_abs"] == pytest.approx(abs(s[k, 0, 1] * s[k, 1, 0]), rel=1e-4)


@pytest.mark.parametrize("shunt, worst_at", [("C", -1), ("L", 0)])
def test_worst_s11_of_band(tmp_path, shunt, worst_at):
    # the shunt capacitor puts the worst S11 at the band's top, the inductor at its bottom
    edits = [] if shunt == "C" else [("C1 1 0 0.5p", "L1 1 0 20n")]
    ngspice(tmp_path, "asym.cir", edits)
    s11 = db(s_from_y(y_asym(BAND, shunt))[:, 0, 0])
    assert int(np.argmax(s11)) == (len(BAND) - 1 if worst_at == -1 else 0)
    fig = post(tmp_path, "sparam").figures
    assert fig["s11_max_db"] == pytest.approx(np.max(s11), abs=1e-3)
    assert fig["s11_max_db"] > fig["s11_db"] + 0.01


def test_current_written_out_of_the_network_fails(tmp_path):
    # a sign slip in the deck: port 2's current taken out of the network instead of into it
    ngspice(tmp_path, "asym.cir", [("let i2 = i(Vma2)", "let i2 = -i(Vma2)")])
    res = post(tmp_path, "sparam")
    assert res.returncode != 0
    assert "not a 50 ohm termination" in res.stderr


def test_point_missing_from_sweep_is_interpolated_and_said(tmp_path):
    ngspice(tmp_path, "asym.cir", [("ac lin 168 2.4e9 2.4835e9", "ac lin 100 2.4e9 2.4835e9")])
    res = post(tmp_path, "sparam")
    s = s_from_y(y_asym([F_RF]))[0]
    assert res.figures["s21_db"] == pytest.approx(db(s[1, 0]), abs=2e-3)
    assert "interpolated" in res.stderr


def test_exact_point_is_not_interpolated(asym):
    assert "interpolated" not in post(asym, "sparam").stderr


def test_real_command_prints_figure_lines(asym):
    res = post(asym, "sparam", subprocess_run=True)
    assert res.returncode == 0, res.stderr
    assert [line.split(" = ")[0] for line in res.stdout.splitlines()] == [
        "s21_db", "s11_db", "s11_max_db", "s22_db", "s12_db", "mu_min", "mu_min_ghz", "mu_min_s11_abs",
        "mu_min_s22_abs", "mu_min_s12s21_abs"]
