"""Known answers of the noise post: ngspice .noise runs of tests/cases decks, 50 ohm ports noiseless."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))
from test_meas_support import ngspice, post  # noqa: E402

from meas import noise  # noqa: E402

T_290_C = 16.85  # C, 290 K


def line_loss(f=2.45e9, r=564.0, l=2.5e-7, c=1e-10, length=0.020408, z0=50.0):
    """Available loss of the lossy line of line.cir between 50 ohm ports, from its ABCD matrix."""
    w = 2 * np.pi * f
    z, y = r + 1j * w * l, 1j * w * c
    g, zc = np.sqrt(z * y), np.sqrt(z / y)
    a, b, cc = np.cosh(g * length), zc * np.sinh(g * length), np.sinh(g * length) / zc
    den = a + b / z0 + cc * z0 + a
    s21, s22 = 2 / den, (-a + b / z0 - cc * z0 + a) / den
    return (1 - abs(s22) ** 2) / abs(s21) ** 2


@pytest.fixture(scope="module")
def line(tmp_path_factory):
    return ngspice(tmp_path_factory.mktemp("line"), "line.cir")


def test_noise_factor_definition():
    # added noise equal to the source's own thermal noise: F = 2
    inoise = np.sqrt(4 * noise.K_BOLTZMANN * noise.T0 * 50.0)
    assert noise.f_sim(inoise) == pytest.approx(2.0, rel=1e-12)
    assert noise.f_sim(0.0) == 1.0


def test_matched_3db_pad_at_290_k(tmp_path):
    ngspice(tmp_path, "pad3db.cir")
    fig = post(tmp_path, "noise", temp=T_290_C).figures
    assert fig["nf_db"] == pytest.approx(3.0103, abs=1e-3)
    assert fig["nf_sim_db"] == pytest.approx(3.0103, abs=1e-3)
    assert fig["network_loss_db"] == pytest.approx(0.0, abs=1e-6)
    assert fig["network_nf_db"] == pytest.approx(0.0, abs=1e-6)


def test_lossy_line_alone_nf_equals_loss_at_290_k(line):
    fig = post(line, "noise", temp=T_290_C).figures
    loss_db = 10 * np.log10(line_loss())
    assert 0.9 < loss_db < 1.0
    assert fig["nf_sim_db"] == pytest.approx(0.0, abs=1e-9)   # LTRA is silent in .noise
    assert fig["network_loss_db"] == pytest.approx(loss_db, abs=1e-4)
    assert fig["nf_db"] == pytest.approx(fig["network_loss_db"], abs=1e-5)
    assert fig["network_nf_db"] == pytest.approx(fig["network_loss_db"], abs=1e-5)


def test_lossy_line_hot_board_adds_more_than_its_loss(line):
    fig = post(line, "noise", temp=85).figures
    expect = 10 * np.log10(1 + (line_loss() - 1) * (85 + 273.15) / 290)
    assert fig["nf_db"] == pytest.approx(expect, abs=1e-4)
    assert fig["network_nf_db"] == pytest.approx(expect, abs=1e-4)
    assert fig["nf_db"] > fig["network_loss_db"] + 0.1


def test_missing_temperature_fails(line):
    res = post(line, "noise")
    assert res.returncode != 0 and "SIGNOFF_TEMP" in res.stderr


def test_network_with_gain_fails():
    with pytest.raises(Exception, match="gain"):
        noise.available_loss(np.array([1.2]), np.array([0.0]))
