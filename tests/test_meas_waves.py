"""The reader of ngspice wrdata files, on what ngspice-45 writes (real runs) and on bad headers."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(__file__))
from test_meas_support import ngspice  # noqa: E402

from meas import MeasError  # noqa: E402
from meas.waves import read_wrdata  # noqa: E402


def test_complex_vectors_are_real_and_imaginary_columns(tmp_path):
    ngspice(tmp_path, "asym.cir")
    path = tmp_path / "sp_band_p1.txt"
    header = path.read_text().splitlines()[0].split()
    assert header == ["frequency", "v1", "v1", "i1", "i1", "v2", "v2", "i2", "i2"]
    w = read_wrdata(path, scale="frequency", need=("v1", "i1", "v2", "i2"))
    first = [float(x) for x in path.read_text().splitlines()[1].split()]
    assert w.scale[0] == first[0]
    assert w["v1"][0] == complex(first[1], first[2])
    assert w["i2"][0] == complex(first[7], first[8])
    assert np.iscomplexobj(w["v2"]) and len(w) == 168


def test_noise_and_transient_vectors_are_one_column(tmp_path):
    ngspice(tmp_path, "line.cir")
    ngspice(tmp_path, "startup_exp.cir")
    n = read_wrdata(tmp_path / "noise.txt", scale="frequency", need=("inoise_spectrum",))
    assert not np.iscomplexobj(n["inoise_spectrum"])
    t = read_wrdata(tmp_path / "startup_exp.txt", scale="time", need=("v(vdd)", "i_die"))
    assert t["V(VDD)"][0] == pytest.approx(1.2)
    assert not np.iscomplexobj(t["i_die"])


@pytest.mark.parametrize("text, reason", [
    (" frequency v1 v1 frequency i1 i1\n 1e9 1 0 1e9 0 0\n 2e9 1 0 2e9 0 0\n", "wr_singlescale"),
    (" 1e9 1 0\n 2e9 1 0\n", "wr_vecnames"),
    (" time v(a)\n 0 1\n 1e-9\n", "fields"),
    (" time v(a)\n 2e-9 1\n 1e-9 1\n", "does not increase"),
    (" time v(a)\n 0 1\n\n 1e-9 1\n", "blank"),
    (" time v(a)\n 0 inf\n 1e-9 1\n", "not finite"),
    (" time v(a)\n 0 1\n 1e-9 1", "truncated"),
])
def test_bad_files_fail(tmp_path, text, reason):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasError, match=reason):
        read_wrdata(path)


def test_wrong_scale_and_missing_vector_fail(tmp_path):
    path = tmp_path / "x.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-9 1\n")
    with pytest.raises(MeasError, match="expected 'frequency'"):
        read_wrdata(path, scale="frequency")
    with pytest.raises(MeasError, match="no vector 'v\\(b\\)'"):
        read_wrdata(path, need=("v(b)",))
