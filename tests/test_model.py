"""The real-number model (model/nipmatchlna_rnm.sv) on known cases, its parameter file's failures, and
the measurement code that makes its parameters (meas/rnm.py) and the bench's detector table."""
import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, os.path.dirname(__file__))

from meas import MeasError, curves, post, rnm, twotone  # noqa: E402
from meas.waves import read_wrdata  # noqa: E402
from test_meas_support import ngspice  # noqa: E402

K_B = 1.380649e-23
Q_E = 1.602176634e-19
T0 = 290.0


# ---- the model in Icarus ----

@pytest.fixture(scope="module")
def sims(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rnm")
    out = {}
    for name, tb in (("figures", "benches/rtl/tb_model.sv"), ("modes", "tests/rtl/tb_model_modes.sv")):
        vvp = folder / f"{name}.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp), str(ROOT / "model/nipmatchlna_rnm.sv"),
                                str(ROOT / tb)], capture_output=True, text=True)
        assert build.returncode == 0, build.stderr
        out[name] = vvp
    return out


def run(vvp, params, *plusargs):
    return subprocess.run(["vvp", "-n", str(vvp), f"+params={params}", *plusargs], capture_output=True,
                          text=True, timeout=60)


def figures(vvp, params):
    done = run(vvp, params)
    assert done.returncode == 0, done.stdout + done.stderr
    figs = {}
    for line in done.stdout.splitlines():
        name, eq, value = line.partition(" = ")
        if eq:
            figs[name] = float(value)
    return figs


def modes(vvp, params, *plusargs):
    done = run(vvp, params, *plusargs)
    assert done.returncode == 0, done.stdout + done.stderr
    cases = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if words[:1] == ["case"]:
            cases[words[1]] = dict(w.split("=") for w in words[2:])
    return cases


def edited(tmp_path, case, edits):
    text = (CASES / case).read_text()
    for old, new in edits:
        assert old in text, f"{case}: '{old}' not found"
        text = text.replace(old, new)
    path = tmp_path / case
    path.write_text(text)
    return path


def test_matched_3db_pad_before_a_gain_stage(sims):
    f = figures(sims["figures"], CASES / "model_pad3db.params")
    assert f["s21_db"] == pytest.approx(20 - 10 * math.log10(2), abs=1e-4)       # 16.99 dB
    assert f["gain_small_db"] == pytest.approx(f["s21_db"], abs=1e-3)
    assert f["nf_db"] == pytest.approx(10 * math.log10(4), abs=1e-4)               # Friis: 2 + (2 - 1) 2
    # unilateral: the stage's input reaches 100 mV at V_s = 0.1 / (0.7071 / 2), V_s^2 / 400 W
    assert f["ip1db_dbm"] == pytest.approx(10 * math.log10((0.1 / (0.5 / math.sqrt(2))) ** 2 / 400) + 30, abs=1e-3)
    assert f["compression_at_ip1db_db"] == pytest.approx(1.0, abs=1e-4)
    assert f["pd_gain_db"] == pytest.approx(f["s21_db"] - 60, abs=1e-4)


def test_hot_board_adds_the_pads_noise_at_its_temperature(sims, tmp_path):
    f = figures(sims["figures"], edited(tmp_path, "model_pad3db.params", [("temp_c = 16.85", "temp_c = 85")]))
    f_net = 1 + (2 - 1) * (85 + 273.15) / T0
    assert f["nf_db"] == pytest.approx(10 * math.log10(f_net + (2 - 1) * 2), abs=1e-4)
    assert f["s21_db"] == pytest.approx(20 - 10 * math.log10(2), abs=1e-4)


def test_series_resistor_is_bilateral(sims):
    f = figures(sims["figures"], CASES / "model_series50.params")
    assert f["s21_db"] == pytest.approx(20 * math.log10(2 / 3), abs=1e-4)
    assert f["nf_db"] == pytest.approx(10 * math.log10(2), abs=1e-4)


def f_die_pad3db(fmin=2.0, rn=25.0, gopt=0.02, bopt=0.0, pad_g=0.0, det_g=0.0):
    """The die's noise factor behind the matched 3 dB pad (Z_th = 50 ohm, all at T0) in closed form:
    the source 20 mS, the RFIN pad's G, the stage by its noise parameters from Y_s = 20 mS + G_pad,
    and the losses at OUT (pad and detector) through |(y11 + Y_s) / y21|^2, y11 = 20 mS, y21 = 200 mS."""
    y_s = 0.02 + pad_g
    s = 0.02 + pad_g + (fmin - 1) * y_s + rn * abs(y_s - complex(gopt, bopt)) ** 2
    s += (pad_g + det_g) * abs((0.02 + y_s) / 0.2) ** 2
    return s / 0.02


def test_noise_parameters_compose_from_another_source(sims, tmp_path):
    """Y_opt off the network's source admittance: F = F_min + R_n / G_s |Y_s - Y_opt|^2 = 2.125 behind
    the pad, 2 + 1.125 x 2 = 4.25 in all; a factor of 2 in R_n or a sign of B_opt moves it."""
    f = figures(sims["figures"], edited(tmp_path, "model_pad3db.params", [("lna_gopt_ms = 20", "lna_gopt_ms = 10")]))
    assert f_die_pad3db(gopt=0.01) == pytest.approx(2.125)
    assert f["die_nf_db"] == pytest.approx(10 * math.log10(2.125), abs=1e-6)
    assert f["nf_db"] == pytest.approx(10 * math.log10(2 + 1.125 * 2), abs=1e-6)
    assert f["net_loss_db"] == pytest.approx(10 * math.log10(2), abs=1e-6)
    f = figures(sims["figures"], edited(tmp_path, "model_pad3db.params",
                                        [("lna_gopt_ms = 20", "lna_gopt_ms = 10"), ("lna_bopt_ms = 0", "lna_bopt_ms = -5")]))
    assert f["die_nf_db"] == pytest.approx(10 * math.log10(f_die_pad3db(gopt=0.01, bopt=-0.005)), abs=1e-6)


def test_pads_and_detector_add_their_loss_noise(sims, tmp_path):
    """The RFIN pad's G is noise at the input and a part of the stage's source; the RFOUT pad's and
    the detector's G are noise at OUT, referred to the input through y11 and y21."""
    f = figures(sims["figures"], edited(tmp_path, "model_pad3db.params", [("det_g_ms = 0", "det_g_ms = 1")]))
    assert f_die_pad3db(det_g=0.001) == pytest.approx(2.002)
    assert f["die_nf_db"] == pytest.approx(10 * math.log10(2.002), abs=1e-6)
    f = figures(sims["figures"], edited(tmp_path, "model_pad3db.params", [("pad_g_ms = 0", "pad_g_ms = 1")]))
    assert f["die_nf_db"] == pytest.approx(10 * math.log10(f_die_pad3db(pad_g=0.001)), abs=1e-6)


@pytest.mark.parametrize("old, new", [("lna_fmin = 2", "lna_fmin = 0.9"), ("lna_rn_ohm = 25", "lna_rn_ohm = -1"),
                                      ("lna_gopt_ms = 20", "lna_gopt_ms = -1")])
def test_unphysical_noise_parameters_fail(sims, tmp_path, old, new):
    done = run(sims["figures"], edited(tmp_path, "model_pad3db.params", [(old, new)]))
    assert done.returncode != 0 and "noise parameters need" in done.stdout + done.stderr


def pad3db_detector_step(rfin_dbm, scale=1.0, gain=0.5, a1db=0.1, q=1.0, temp_c=16.85):
    """The known case's step in closed form: unilateral, so A_in = |H_in| V_s with H_in = 0.7071 / 2, and
    A_out = 10 A_in c(A_in), held at its peak for q < 1."""
    v_s = math.sqrt(8 * 50 * 10 ** ((rfin_dbm - 30) / 10))
    a_in = v_s / (2 * math.sqrt(2))
    k = (10 ** (q / 10) - 1) / a1db ** 2
    if q < 1:
        a_in = min(a_in, math.sqrt(q / (1 - q) / k))
    c = (1 + k * a_in ** 2) ** (-1 / (2 * q))
    u_t = K_B * (temp_c + 273.15) / Q_E
    return float(rnm.det_law(10 * a_in * c, scale, gain, u_t))


def test_test_modes_and_power_down(sims):
    c = modes(sims["modes"], CASES / "model_pad3db.params")
    assert c["normal"]["test_on"] == "0" and float(c["normal"]["test_v"]) == 0.0
    assert float(c["normal"]["idd_ua"]) == pytest.approx(5000) and float(c["normal"]["det_ua"]) == 0.0
    assert c["bias"]["test_on"] == "1" and float(c["bias"]["test_v"]) == pytest.approx(0.5)
    # the zero moves with the tone by the law's scale and the zero's own gain (0.1 against 0.5)
    shift = float(c["det_zero"]["test_v"]) - 0.3
    assert shift == pytest.approx(pad3db_detector_step(-25, gain=0.1), rel=1e-6)
    assert 0 < shift < 0.1 * pad3db_detector_step(-25)
    assert float(c["det_zero"]["det_ua"]) == pytest.approx(10)
    assert float(c["det_zero"]["idd_ua"]) == pytest.approx(5010)
    step = float(c["det_rf"]["test_v"]) - 0.3
    assert step == pytest.approx(pad3db_detector_step(-25), rel=1e-6)
    assert 0.02 < step < 0.04
    for name in ("pd", "pd_bias", "pd_det_rf"):
        assert c[name]["test_on"] == "0" and float(c[name]["test_v"]) == 0.0, name
        assert float(c[name]["idd_ua"]) == pytest.approx(0.5) and float(c[name]["det_ua"]) == 0.0
        assert float(c[name]["gain_db"]) == pytest.approx(20 - 10 * math.log10(2) - 60, abs=1e-4)
    assert c["pd_unknown"]["test_on"] == "x" and float(c["pd_unknown"]["test_v"]) == 0.0
    # two selects at once is no state of the controller: flagged, under PD too; never otherwise
    assert c["both_selects"]["sel_error"] == "1" and c["pd_both_selects"]["sel_error"] == "1"
    for name in ("normal", "bias", "det_zero", "det_rf", "pd", "pd_bias", "pd_det_rf", "pd_unknown"):
        assert c[name]["sel_error"] == "0", name


def test_detector_step_of_a_large_tone(sims):
    """+10 dBm drives the stage far into compression and the detector's ln I0 past its series (x > 20)."""
    c = modes(sims["modes"], CASES / "model_pad3db.params", "+rfin=10")
    step = float(c["det_rf"]["test_v"]) - 0.3
    assert step == pytest.approx(pad3db_detector_step(10), rel=1e-6)
    assert 0.5 * 1.9 / (K_B * 290 / Q_E) > 20


def test_compression_holds_its_peak_past_the_knee(sims, tmp_path):
    """With q = 0.5 the law's output peaks at 286 mV at the stage's input, which +5 dBm passes: +5 and
    +10 dBm give one output and one step."""
    params = edited(tmp_path, "model_pad3db.params", [("lna_knee_q = 1", "lna_knee_q = 0.5")])
    at_5, at_10 = (modes(sims["modes"], params, f"+rfin={dbm}") for dbm in (5, 10))
    assert float(at_10["det_rf"]["gain_db"]) == pytest.approx(float(at_5["det_rf"]["gain_db"]) - 5, abs=1e-6)
    for case, dbm in ((at_5, 5), (at_10, 10)):
        step = float(case["det_rf"]["test_v"]) - 0.3
        assert step == pytest.approx(pad3db_detector_step(dbm, q=0.5), rel=1e-6)
    assert pad3db_detector_step(0, q=0.5) < pad3db_detector_step(5, q=0.5)


def test_two_tone_of_the_known_case(sims):
    """The model's own two-tone at -40 and -30 dBm meets its slope-1 and slope-3 lines at the chain's
    intercept in closed form, 1.889 dBm; each tone leaves with the small-signal S21."""
    f = figures(sims["figures"], CASES / "model_pad3db.params")
    levels = []
    for dbm in (-40, -30):
        tone, im3 = f[f"two_tone_m{-dbm}_tone_dbm"], f[f"two_tone_m{-dbm}_im3_dbm"]
        assert tone == pytest.approx(dbm + f["s21_db"], abs=0.03)
        levels.append((dbm, {"tone_low": tone, "tone_high": tone, "im3_low": im3, "im3_high": im3}))
    found = twotone.intercept(levels)
    assert found["iip3_dbm"] == pytest.approx(1.889, abs=0.02)
    assert found["im3_slope"] == pytest.approx(3.0, abs=0.01)
    # deep in compression the products rise more slowly than slope 3
    assert f["two_tone_m10_im3_dbm"] - f["two_tone_m20_im3_dbm"] < 30


@pytest.mark.parametrize("edits, says", [
    ([("lna_y21_re_ms = 200", "lna_y21_re_ms = abc")], "not a finite number"),
    ([("lna_y21_re_ms = 200", "lna_y21_re_ms = 200x")], "not a finite number"),
    ([("lna_y21_re_ms = 200", "lna_y21_re_ms = 1e999")], "not a finite number"),
    ([("lna_y21_re_ms = 200", "lna_y21_re_ms =")], "not 'name = value'"),
    ([("lna_y21_re_ms = 200", "lna_y21_re_ms 200")], "not 'name = value'"),
    ([("lna_y21_re_ms = 200", "lna_y21-re_ms = 200")], "is not a name"),
    ([("lna_y21_re_ms = 200", "lna_y21_rx_ms = 200")], "unknown parameter"),
    ([("lna_y21_re_ms = 200\n", "")], "lacks lna_y21_re_ms"),
    ([("vmon_v = 0.5", "vmon_v = 0.5\nvmon_v = 0.6")], "given twice"),
])
def test_garbled_parameter_file_fails(sims, tmp_path, edits, says):
    done = run(sims["figures"], edited(tmp_path, "model_pad3db.params", edits))
    assert done.returncode != 0
    assert "FATAL" in done.stdout + done.stderr and says in done.stdout + done.stderr


def test_missing_parameter_file_fails(sims, tmp_path):
    done = run(sims["figures"], tmp_path / "none.params")
    assert done.returncode != 0 and "cannot open the parameter file" in done.stdout + done.stderr


def test_comments_and_blank_lines_are_read(sims, tmp_path):
    path = edited(tmp_path, "model_pad3db.params", [("vmon_v = 0.5", "\n   vmon_v = 0.25   # at TEST\n")])
    assert figures(sims["figures"], path)["vmon_v"] == pytest.approx(0.25)


def test_written_parameters_read_back(sims, tmp_path):
    values = {}
    for line in (CASES / "model_pad3db.params").read_text().splitlines():
        line = line.split("#")[0].strip()
        if line:
            name, _, value = line.partition("=")
            values[name.strip()] = float(value)
    path = tmp_path / "written.params"
    path.write_text(rnm.params_text(values, ["written by rnm.params_text", ""]))
    assert figures(sims["figures"], path)["s21_db"] == pytest.approx(20 - 10 * math.log10(2), abs=1e-4)


def test_parameter_text_refuses_bad_values():
    with pytest.raises(MeasError):
        rnm.params_text({"a": float("nan")}, [])
    with pytest.raises(MeasError):
        rnm.params_text({"Bad-name": 1.0}, [])


# ---- wrdata files written here ----

def wrdata(path, scale, columns):
    """A file as ngspice's wrdata writes it (wr_singlescale, wr_vecnames); complex columns twice."""
    names, cols = [scale[0]], [np.asarray(scale[1], float)]
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            cols += [values.real, values.imag]
        else:
            names.append(name)
            cols.append(values.astype(float))
    lines = [" ".join(names)] + [" ".join(f"{x:.12e}" for x in row) for row in zip(*cols)]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


F = [2.44e9, 2.45e9, 2.46e9]


def test_admittance_known_answer(tmp_path):
    y = complex(4.8e-6, 1.43e-3)
    path = wrdata(tmp_path / "pad.txt", ("frequency", F), [("v", np.full(3, 2 + 0j)), ("i", np.full(3, 2 * y))])
    assert rnm.admittance(path) == pytest.approx(y, rel=1e-9)


def test_admittance_bad_inputs(tmp_path):
    with pytest.raises(MeasError):
        rnm.admittance(tmp_path / "none.txt")
    path = wrdata(tmp_path / "zero.txt", ("frequency", F), [("v", np.zeros(3, complex)), ("i", np.ones(3, complex))])
    with pytest.raises(MeasError):
        rnm.admittance(path)
    path = tmp_path / "garbled.txt"
    path.write_text("frequency v v i i\n2.45e9 1 0 x 0\n")
    with pytest.raises(MeasError):
        rnm.admittance(path)


Y_KNOWN = np.array([[0.98e-3 + 5.5e-3j, -0.70e-3 - 0.26e-3j], [36.5e-3 - 2.3e-3j, 4.4e-3 + 5.8e-3j]])


def two_runs(tmp_path, y, v_runs, stem="lna"):
    paths = []
    for k, v in enumerate(v_runs, 1):
        v = np.array(v, complex)
        i = y @ v
        paths.append(wrdata(tmp_path / f"{stem}_p{k}.txt", ("frequency", [2.45e9]),
                            [("v1", [v[0]]), ("i1", [i[0]]), ("v2", [v[1]]), ("i2", [i[1]])]))
    return paths


def test_y_matrix_from_any_two_independent_drives(tmp_path):
    p1, p2 = two_runs(tmp_path, Y_KNOWN, [(1, 0.3 + 0.1j), (0.2, 1)])
    y = rnm.y_matrix(p1, p2)
    assert np.allclose(y, Y_KNOWN, rtol=1e-9, atol=1e-15)
    assert abs(y[1, 0]) > 10 * abs(y[0, 1])          # forward and reverse not exchanged


def test_y_matrix_from_ngspice_sources(tmp_path):
    """tests/cases/model_twoport.cir: 100 ohm and 200 ohm to ground, 1 kohm between, 10 mS from port 1's
    voltage into port 2, driven by 0 V DC sources as the model's deck drives the LNA."""
    ngspice(tmp_path, "model_twoport.cir")
    y = rnm.y_matrix(tmp_path / "tp_p1.txt", tmp_path / "tp_p2.txt")
    assert np.allclose(y, [[11e-3, -1e-3], [9e-3, 6e-3]], rtol=1e-6, atol=1e-12)


def test_y_matrix_refuses_alike_drives(tmp_path):
    p1, p2 = two_runs(tmp_path, Y_KNOWN, [(1, 0.5), (2, 1)])
    with pytest.raises(MeasError):
        rnm.y_matrix(p1, p2)


# ---- the board network ----

def test_network_of_the_committed_values():
    a, b, c, d = rnm.network(ROOT / "board/match_values.inc")
    assert a * d - b * c == pytest.approx(1, abs=1e-9)              # passive and reciprocal
    values = rnm.spice_params((ROOT / "board/match_values.inc").read_text(), "values")
    z_th = (b + 50 * d) / (a + 50 * c)
    assert z_th.real == pytest.approx(values["match_th_r"], rel=1e-5)
    assert abs(1 / (a + 50 * c)) == pytest.approx(values["match_th_gain"], rel=1e-5)
    # its available loss from 50 ohm: between 0.2 and 1 dB (0.11 dB per matched quarter wave)
    loss = 10 * math.log10(z_th.real / (50 * abs(1 / (a + 50 * c)) ** 2))
    assert 0.2 < loss < 1.0


@pytest.mark.parametrize("old, new", [
    (".param match_th_r = ", ".param match_th_r = 2*"),          # garbled
    (".param match_z1 = ", ".param match_z1x = "),               # missing
    ("match_th_gain = ", "match_th_gain = 1.8"),                 # not the script's Thevenin
    (".param match_len_line = ", ".param match_len_line = 2"),  # a length the equivalent doesn't fit
    (".param match_l_via = ", ".param match_l_viax = "),         # no via
    (".param match_l_via = ", ".param match_l_via = -"),         # a via that is not positive
    (".param match_l_via = ", ".param match_l_via = 2"),         # a via the equivalent doesn't fit
])
def test_network_refuses_values_it_did_not_make(tmp_path, old, new):
    text = (ROOT / "board/match_values.inc").read_text()
    assert old in text
    path = tmp_path / "match_values.inc"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(MeasError):
        rnm.network(path)


def params_of(path):
    """A values file's .param assignments, read here on their own."""
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith(".param")]
    return {name: float(number) for name, number in re.findall(r"(\w+) = (\S+)", "\n".join(lines))}


def test_network_grounds_its_stub_through_the_via():
    values = params_of(ROOT / "board/match_values.inc")
    net = {"z1": values["match_z1"], "l_line": values["match_len_line"], "l_stub": values["match_len_stub"],
           "l_via": values["match_l_via"]}
    match = rnm._match_module()
    assert net["l_via"] == pytest.approx(match.L_VIA, rel=1e-8)
    (a, b), (c, d) = match.network_abcd(net, rnm.F_RF)
    np.testing.assert_allclose(rnm.network(ROOT / "board/match_values.inc"), [a, b, c, d], rtol=1e-9, atol=1e-12)
    (a, b), (c, d) = match.network_abcd({**net, "l_via": 0.0}, rnm.F_RF)
    assert abs(rnm.network(ROOT / "board/match_values.inc")[2] - c) > 1e-3 * abs(c)


# ---- the multi-pole board network ----

@pytest.fixture(scope="module")
def multipole_values(tmp_path_factory):
    folder = tmp_path_factory.mktemp("multipole")
    match = rnm._match_module()
    assert match.main(["--yl", str(CASES / "yl_corners.txt"), "--out", str(folder / "match_values.inc"),
                       "--multipole-out", str(folder / "multipole_values.inc")]) == 0
    return folder / "multipole_values.inc"


def multipole_net(values):
    return {"stubs": [values[f"mp_len_stub{i}"] for i in (1, 2, 3)],
            "resonators": [values["mp_len_res1"], values["mp_len_res2"]], "l_line": values["mp_len_line"],
            "z_res": values["mp_z_res"], "z_line": values["mp_z_line"], "l_via": values["mp_l_via"]}


@pytest.mark.parametrize("f", [2.45e9, 2.0e9])
def test_multipole_network_of_the_generated_values(multipole_values, f):
    values = params_of(multipole_values)
    assert values["mp_order"] == 3
    net = multipole_net(values)
    match = rnm._match_module()
    (a, b), (c, d) = match.network_abcd(net, f)
    abcd = rnm.multipole_network(multipole_values, f)
    np.testing.assert_allclose(abcd, [a, b, c, d], rtol=1e-9, atol=1e-12)
    assert abcd[0] * abcd[3] - abcd[1] * abcd[2] == pytest.approx(1, abs=1e-9)
    # the stubs in their order, each through its vias: reversed, or grounded straight, it is another network
    others = ({**net, "stubs": net["stubs"][::-1]}, {**net, "resonators": net["resonators"][::-1]},
              {**net, "l_via": 0.0})
    for other in others:
        (a, b), (c, d) = match.network_abcd(other, f)
        assert np.max(np.abs(np.array(abcd) - [a, b, c, d]) / np.abs(abcd)) > 1e-3


def test_multipole_network_of_the_committed_values():
    path = ROOT / "board/multipole_values.inc"
    a, b, c, d = rnm.multipole_network(path)
    assert a * d - b * c == pytest.approx(1, abs=1e-9)
    # the file's own available loss from 50 ohm, L_a = (1 - |S22|^2) / |S21|^2
    den = a + b / 50 + 50 * c + d
    s22 = (-a + b / 50 - 50 * c + d) / den
    loss = 10 * math.log10((1 - abs(s22) ** 2) * abs(den) ** 2 / 4)
    written = re.search(r"available loss of the network from a 50 ohm source at 2.45 GHz: (\S+) dB", path.read_text())
    assert written, f"{path}: no available loss written"
    assert loss == pytest.approx(float(written.group(1)), abs=1e-4)
    assert 1.0 < loss < 2.5


@pytest.mark.parametrize("old, new, says", [
    (".param mp_len_res2 = ", ".param mp_len_resx = ", "lacks mp_len_res2"),
    ("mp_l_via = ", "mp_l_viax = ", "lacks mp_l_via"),
    (".param mp_order = 3\n", "", "no order of poles"),
    (".param mp_order = 3", ".param mp_order = 2.5", "no order of poles"),
    (".param mp_len_stub2 = ", ".param mp_len_stub2 = 2*", "is not a number"),
    (".param mp_len_line = ", ".param mp_len_line = x", "is not a number"),
    (".param mp_len_stub1 = ", ".param mp_len_stub1 = -", "not positive"),
    ("mp_r_res = ", "mp_r_res = 1", "the res's R', L', C'"),
    ("mp_c_line = ", "mp_c_line = 2", "the line's R', L', C'"),
    ("mp_l_stub = ", "mp_l_stub = 3", "the stub's R', L', C'"),
    ("mp_z_line = ", "mp_z_line = 1", "the line's R', L', C'"),        # an impedance its constants don't fit
])
def test_multipole_network_refuses_values_it_did_not_make(multipole_values, tmp_path, old, new, says):
    text = multipole_values.read_text()
    assert text.count(old) == 1
    path = tmp_path / "multipole_values.inc"
    path.write_text(text.replace(old, new))
    with pytest.raises(MeasError, match=re.escape(says)):
        rnm.multipole_network(path)


def test_multipole_network_missing_file(tmp_path):
    with pytest.raises(MeasError, match="missing"):
        rnm.multipole_network(tmp_path / "none.inc")


def test_route_caps(tmp_path):
    path = tmp_path / "top.cir"
    path.write_text("* top\nCwrfin  RFIN  VSS 10f\nCwrfout RFOUT VSS 1.7e-14\n")
    assert rnm.route_caps(path) == {"Cwrfin": pytest.approx(10e-15), "Cwrfout": pytest.approx(17e-15)}


@pytest.mark.parametrize("text", [
    "Cwrfin RFIN VSS 10f\n",                                               # one missing
    "Cwrfin RFIN VSS 10f\nCwrfin RFIN VSS 10f\nCwrfout RFOUT VSS 17f\n",   # one given twice
    "Cwrfin RFIN VDD 10f\nCwrfout RFOUT VSS 17f\n",                        # not to VSS
    "Cwrfin RFIN VSS ten\nCwrfout RFOUT VSS 17f\n",                        # not a number
])
def test_route_caps_refuses(tmp_path, text):
    path = tmp_path / "top.cir"
    path.write_text(text)
    with pytest.raises(MeasError):
        rnm.route_caps(path)


# ---- compression ----

def knee_points(a1db, q, gain=1.4, amps=(0.01, 0.05, 0.08, 0.11, 0.14, 0.17, 0.2, 0.25, 0.3, 0.4)):
    c = 10 ** (rnm.knee_db(np.array(amps), a1db, q) / 20)
    return [(a, gain * a * k) for a, k in zip(amps, c)]


def test_knee_law_known_values():
    assert rnm.knee_db(0.12, 0.12, 0.6) == pytest.approx(-1.0)
    # small tones: c = 1 - (10^(q/10) - 1) / (2q) (a / a1db)^2, in dB
    assert rnm.knee_db(0.001, 0.1, 1.0) == pytest.approx(20 * math.log10(1 - 0.12946 * 1e-4), rel=1e-3)


@pytest.mark.parametrize("a1db, q", [(0.12, 0.6), (0.24, 0.6), (0.12, 1.5)])
def test_compression_of_a_known_stage(a1db, q):
    comp = rnm.compression(knee_points(a1db, q))
    assert comp["a1db"] == pytest.approx(a1db, rel=0.002)
    assert comp["q"] == pytest.approx(q, rel=0.01)
    assert comp["gain"] == pytest.approx(1.4, rel=1e-4)
    assert comp["fit_err_db"] < 0.005
    # the sweep's own crossing, against the gain of its smallest point
    assert rnm.one_db_point(knee_points(a1db, q))["a1db"] == pytest.approx(a1db, rel=0.02)


def test_compression_refuses_a_sweep_it_cannot_follow():
    """A point 0.3 dB off the law is missed by more than 0.1 dB; Rapp's hard knee (p = 2.5) drives q to
    the end of its range."""
    points = knee_points(0.12, 0.6)
    points[5] = (points[5][0], points[5][1] * 10 ** (0.3 / 20))
    with pytest.raises(MeasError, match="misses a point"):
        rnm.compression(points)
    amps = np.array((0.01, 0.05, 0.08, 0.11, 0.14, 0.17, 0.2, 0.25, 0.3, 0.4))
    a_sat = 0.12 / (10 ** 0.25 - 1) ** (1 / 5)
    c = (1 + (amps / a_sat) ** 5) ** (-1 / 5)
    with pytest.raises(MeasError, match="end of its range"):
        rnm.compression([(a, 1.4 * a * k) for a, k in zip(amps, c)])


def test_compression_bad_sweeps():
    with pytest.raises(MeasError):
        rnm.compression(knee_points(2.0, 1.0))                        # never 1 dB down
    with pytest.raises(MeasError):
        rnm.compression(knee_points(0.12, 1.0)[::-1])                 # amplitudes falling
    with pytest.raises(MeasError):
        rnm.compression(knee_points(0.12, 1.0)[:2])                   # too few
    with pytest.raises(MeasError):
        rnm.compression(knee_points(0.004, 1.0))                      # compressed from the start
    with pytest.raises(MeasError, match="end of its range"):
        rnm.compression(knee_points(0.12, 20.0))                      # a knee past the fit's range


def tone_file(path, a_in, a_out, grow=0.0, t_end=9e-9):
    t = np.arange(0, t_end + 1e-15, 10e-12)
    w = 2 * np.pi * 2.45e9
    v_out = -(a_out * (1 + grow * t / t_end)) * np.sin(w * t) + 0.01 + 0.2 * a_out * np.sin(2 * w * t)
    return wrdata(path, ("time", t), [("v(in)", a_in * np.sin(w * t)), ("v(out)", v_out)])


def test_tone_amplitudes_known(tmp_path):
    a_in, a_out = rnm.tone_amplitudes(tone_file(tmp_path / "t.txt", 0.1, 0.25), 7 / 2.45e9)
    assert a_in == pytest.approx(0.1, rel=1e-4)
    assert a_out == pytest.approx(0.25, rel=1e-4)


def test_tone_amplitudes_refuses_unsettled_or_short_runs(tmp_path):
    with pytest.raises(MeasError):
        rnm.tone_amplitudes(tone_file(tmp_path / "grow.txt", 0.1, 0.25, grow=0.5), 7 / 2.45e9)
    with pytest.raises(MeasError):
        rnm.tone_amplitudes(tone_file(tmp_path / "short.txt", 0.1, 0.25, t_end=4e-9), 3e-9)


# ---- the detector ----

U_T = K_B * 300.15 / Q_E


def detector_run(path, scale, gain, tau=3e-9, first=0.0, zero=0.29):
    """A stepped-amplitude run as benches/model/detector.cir makes it: level zero, then eight 40 ns
    segments; the output approaches each level with time constant tau, with a ripple at the tone."""
    amps = [0.01, 0.02, 0.035, 0.05, 0.07, 0.1, 0.14, 0.2]
    t = np.arange(0, 360e-9 + 1e-15, 20e-12)
    amp = np.full_like(t, first)
    level = np.full_like(t, zero)
    for k, a in enumerate(amps):
        t0 = 40e-9 + 40e-9 * k
        seg = t >= t0
        amp[seg] = np.where(t[seg] < t0 + 2e-9, amp[seg], a)
        ramp = seg & (t < t0 + 2e-9)
        amp[ramp] = (amps[k - 1] if k else 0.0) + (a - (amps[k - 1] if k else 0.0)) * (t[ramp] - t0) / 2e-9
        target = zero + det_law_value(a, scale, gain)
        start = zero + (det_law_value(amps[k - 1], scale, gain) if k else 0.0)
        level[seg] = target + (start - target) * np.exp(-(t[seg] - t0) / tau)
    ripple = 1e-3 * np.sin(2 * np.pi * 2.45e9 * t)
    return wrdata(path, ("time", t), [("v(vdet)", level + ripple), ("v(amp)", amp)]), amps


def det_law_value(a, scale, gain):
    return float(rnm.det_law(a, scale, gain, U_T))


def test_detector_steps_and_law(tmp_path):
    path, amps = detector_run(tmp_path / "det.txt", 1.6, 0.35)
    w = read_wrdata(path, scale="time")
    zero, steps = rnm.detector_steps(w.scale, w["v(vdet)"], w["v(amp)"], read=24 / 2.45e9)
    assert zero == pytest.approx(0.29, abs=1e-5)
    assert [a for a, _ in steps] == pytest.approx(amps)
    for a, s in steps:
        assert s == pytest.approx(det_law_value(a, 1.6, 0.35), rel=0.01, abs=2e-5)
    scale, gain, worst = rnm.fit_detector_law(steps, U_T)
    assert scale == pytest.approx(1.6, rel=0.02)
    assert gain == pytest.approx(0.35, rel=0.01)
    assert worst < 0.02


def test_detector_law_known_values():
    # small swing: U_T ln I0(x) ~ U_T x^2 / 4; large: ~ U_T (x - ln sqrt(2 pi x))
    assert det_law_value(1e-3, 1.0, 0.5) == pytest.approx((0.5e-3) ** 2 / (4 * U_T), rel=1e-3)
    x = 0.5 * 2.0 / U_T
    assert det_law_value(2.0, 1.0, 0.5) == pytest.approx(U_T * (x - 0.5 * math.log(2 * math.pi * x)), rel=1e-3)
    assert det_law_value(0.07, 2.0, 0.5) == pytest.approx(2 * det_law_value(0.07, 1.0, 0.5))


@pytest.mark.parametrize("gain", [1e-4, 30.0])
def test_detector_law_fit_refuses_a_gain_off_its_range(gain):
    # the best gain lies beyond either end of the searched range (1e-3 to 10): the fit must say so
    a = np.array([0.01, 0.02, 0.05, 0.1, 0.2])
    steps = rnm.det_law(a, 1.3, gain, U_T)
    with pytest.raises(MeasError, match="end of its range"):
        rnm.fit_detector_law(list(zip(a, steps)), U_T)


def test_spice_number():
    assert rnm.spice_number("10f") == pytest.approx(1e-14)
    assert rnm.spice_number("1.7e-14") == pytest.approx(1.7e-14)
    assert rnm.spice_number("2meg") == pytest.approx(2e6) and rnm.spice_number("2m") == pytest.approx(2e-3)
    assert post.number("200ns") == pytest.approx(2e-7) and post.number("2u") == pytest.approx(2e-6)
    for bad in ("ten", "10fs", "1e", ""):
        with pytest.raises(MeasError):
            rnm.spice_number(bad)


def test_detector_steps_refuse_bad_runs(tmp_path):
    path, _ = detector_run(tmp_path / "slow.txt", 1.6, 0.35, tau=30e-9)
    w = read_wrdata(path, scale="time")
    with pytest.raises(MeasError):
        rnm.detector_steps(w.scale, w["v(vdet)"], w["v(amp)"], read=24 / 2.45e9)
    path, _ = detector_run(tmp_path / "first.txt", 1.6, 0.35, first=0.005)
    w = read_wrdata(path, scale="time")
    with pytest.raises(MeasError):
        rnm.detector_steps(w.scale, w["v(vdet)"], w["v(amp)"], read=24 / 2.45e9)
    with pytest.raises(MeasError):
        rnm.fit_detector_law([(0.01, 1e-4), (0.05, -1e-3), (0.1, 1e-2)], U_T)


# ---- noise and supply ----

K_T0 = 4 * K_B * T0


def l_section(ra, rb):
    """Chain-form noise of a resistor L-section at T0 (Ra in series from IN to OUT, Rb from OUT to
    ground): v_n = e_a + Ra i_b, i_n = i_b, as (S_v, S_i, C = <v_n i_n*>)."""
    return K_T0 * (ra + ra * ra / rb), K_T0 / rb, K_T0 * ra / rb


def noise_of(y_s, s_v, s_i, c):
    """|i_n + Y_s v_n|^2 averaged: S_i + |Y_s|^2 S_v + 2 Re(Y_s C)."""
    return s_i + abs(y_s) ** 2 * s_v + 2 * (complex(y_s) * complex(c)).real


Y_RUNS = [0.02, 0.005, 0.02 + 0.02j, 0.02 - 0.02j, 0.0025 - 0.008j]


def test_noise_parameters_of_a_resistor_l_section():
    """Ra = 50, Rb = 200 ohm: R_n = 62.5 ohm, G_opt = 1 / sqrt(Ra (Ra + Rb)), B_opt = 0,
    F_min = 1 + 2 G_opt R_n + 2 Ra / Rb = 2.618."""
    s_v, s_i, c = l_section(50.0, 200.0)
    n = rnm.noise_parameters([(y, noise_of(y, s_v, s_i, c)) for y in Y_RUNS])
    g_opt = 1 / math.sqrt(50 * 250)
    assert n["rn_ohm"] == pytest.approx(62.5, rel=1e-9)
    assert n["gopt_s"] == pytest.approx(g_opt, rel=1e-9)
    assert abs(n["bopt_s"]) < 1e-12
    assert n["fmin"] == pytest.approx(1 + 2 * g_opt * 62.5 + 0.5, rel=1e-9)
    assert n["fmin"] == pytest.approx(2.618, abs=1e-3)
    # F at any source: the noise over the source's own 4 k T0 G_s
    for y in (0.01, 0.03 - 0.01j):
        assert rnm.noise_factor(y, n["fmin"], n["rn_ohm"], complex(n["gopt_s"], n["bopt_s"])) == pytest.approx(
            1 + noise_of(y, s_v, s_i, c) / (K_T0 * complex(y).real), rel=1e-9)


def test_noise_parameters_with_a_reactive_correlation():
    """A lossless series jX = j40 ohm before the L-section: v_n' = v_n + jX i_n, so C gains j X S_i
    and B_opt = Im C' / S_v' is no longer 0; its sign and F at every source follow."""
    s_v, s_i, c = l_section(50.0, 200.0)
    x = 40.0
    s_v2 = s_v + x * x * s_i + 2 * x * complex(c).imag               # <|v_n + jX i_n|^2>
    c2 = complex(c) + 1j * x * s_i
    n = rnm.noise_parameters([(y, noise_of(y, s_v2, s_i, c2)) for y in Y_RUNS])
    assert n["bopt_s"] == pytest.approx(c2.imag / s_v2, rel=1e-9) and n["bopt_s"] > 0
    y = 0.004 - 0.003j
    assert rnm.noise_factor(y, n["fmin"], n["rn_ohm"], complex(n["gopt_s"], n["bopt_s"])) == pytest.approx(
        1 + noise_of(y, s_v2, s_i, c2) / (K_T0 * y.real), rel=1e-9)


def test_noise_parameters_do_not_depend_on_the_runs_order():
    s_v, s_i, c = l_section(30.0, 500.0)
    runs = [(y, noise_of(y, s_v, s_i, c)) for y in Y_RUNS]
    a, b = rnm.noise_parameters(runs), rnm.noise_parameters(runs[::-1])
    for key in ("fmin", "rn_ohm", "gopt_s", "bopt_s"):
        assert a[key] == pytest.approx(b[key], rel=1e-9, abs=1e-15)


def test_noise_parameters_refuse_bad_runs():
    s_v, s_i, c = l_section(50.0, 200.0)
    good = [(y, noise_of(y, s_v, s_i, c)) for y in Y_RUNS]
    bad_cases = [
        good[:3],                                                     # three runs: four unknowns
        [(0.02, good[0][1])] * 5,                                     # one source admittance, five times
        good[:4] + [(Y_RUNS[4], float("nan"))],                       # not finite
        good[:4] + [(Y_RUNS[4], 0.0)],                                # no noise
        good[:4] + [(-0.001 + 0.01j, good[4][1])],                    # no source conductance
        good[:4] + [(Y_RUNS[4], 1.5 * good[4][1])],                   # not one linear two-port
        [(y, noise_of(y, s_v, s_i, 3 * c)) for y in Y_RUNS],          # correlation beyond its sources
    ]
    for runs in bad_cases:
        with pytest.raises(MeasError):
            rnm.noise_parameters(runs)
    with pytest.raises(MeasError):
        rnm.noise_factor(-0.01, 2.0, 50.0, 0.01)


def noise_fixture_deck(folder):
    """tests/cases/noise_twoport.cir with the model bench's noise fixture around it: blocks.cir's
    elements on nin, nout and ys (the LNA left out) and its .control runs."""
    fixture = (ROOT / "benches/model/blocks.cir").read_text().splitlines()
    nodes = {"nin", "nout", "ys"}
    elements = [line for line in fixture if line[:1] in "IRCL" and line.split()[0].lower() != "rsup"
                and nodes & set(line.split()[1:3])]
    start = fixture.index("alter rs = 50")
    end = fixture.index(".endc")
    assert len(elements) == 9 and sum(line.startswith("noise ") for line in fixture[start:end]) == 5
    text = (CASES / "noise_twoport.cir").read_text()
    text += "\n".join(elements + [".control", "set wr_singlescale", "set wr_vecnames"] + fixture[start:end]
                      + [".endc", ".end"]) + "\n"
    (Path(folder) / "noise_fixture.cir").write_text(text)
    done = subprocess.run(["ngspice", "-b", "noise_fixture.cir"], cwd=folder, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0 and "error" not in (done.stdout + done.stderr).lower(), done.stdout + done.stderr
    return Path(folder)


def test_noise_fixture_in_ngspice_gives_the_l_sections_parameters(tmp_path):
    folder = noise_fixture_deck(tmp_path)
    n = rnm.noise_parameters(rnm.noise_runs(folder, 5))
    assert n["rn_ohm"] == pytest.approx(62.5, rel=1e-4)
    assert n["gopt_s"] == pytest.approx(1 / math.sqrt(50 * 250), rel=1e-4)
    assert abs(n["bopt_s"]) < 1e-6
    assert n["fmin"] == pytest.approx(1 + 2 * 62.5 / math.sqrt(50 * 250) + 0.5, rel=1e-4)


def test_noise_runs_refuse_missing_or_garbled_files(tmp_path):
    folder = noise_fixture_deck(tmp_path)
    with pytest.raises(MeasError):
        rnm.noise_runs(folder, 6)                                     # no sixth run
    (folder / "lnanoise_2.txt").write_text(" frequency inoise_spectrum\n 2.45e9 abc\n")
    with pytest.raises(MeasError):
        rnm.noise_runs(folder, 5)
    wrdata(folder / "lnanoise_2.txt", ("frequency", F), [("inoise_spectrum", [0.0, 0.0, 0.0])])
    with pytest.raises(MeasError):
        rnm.noise_runs(folder, 5)


# ---- the zero's law and the power-down reading ----

def test_zero_law_known_gain():
    u_t = K_B * 300 / Q_E
    amps = [0.01, 0.02, 0.035, 0.05, 0.07, 0.1, 0.14, 0.2]
    points = [(a, float(rnm.det_law(a, 1.7, 0.057, u_t))) for a in amps]
    gain, worst = rnm.fit_zero_law(points, u_t, 1.7)
    assert gain == pytest.approx(0.057, rel=2e-3) and worst < 5e-3
    # the small shifts under the floor do not count: a garbled one there changes nothing
    points[0] = (0.01, 1e-7)
    assert rnm.fit_zero_law(points, u_t, 1.7)[0] == pytest.approx(0.057, rel=2e-3)
    # with the scale doubled the same shifts need a smaller gain
    assert rnm.fit_zero_law(points, u_t, 3.4)[0] < 0.057 / 1.3


def test_zero_law_refuses():
    u_t = K_B * 300 / Q_E
    small = [(a, 1e-5) for a in (0.01, 0.05, 0.1, 0.2)]
    with pytest.raises(MeasError):
        rnm.fit_zero_law(small, u_t, 1.7)                             # nothing above the floor
    big = [(a, 10.0) for a in (0.05, 0.1, 0.2)]
    with pytest.raises(MeasError):
        rnm.fit_zero_law(big, u_t, 1.7)                               # gain off the end of its range
    with pytest.raises(MeasError):
        rnm.fit_zero_law([(0.1, 1e-3), (0.14, 2e-3), (0.2, 4e-3)], u_t, float("nan"))


def test_pdown_reading(tmp_path):
    t = np.linspace(0, 3e-6, 301)
    i_die = np.where(t < 0.5e-6, 2e-6, 0.687e-6)
    path = wrdata(tmp_path / "p.txt", ("time", t), [("i_die", i_die), ("i_ctrl", np.full_like(t, 0.339e-6))])
    die, ctrl = rnm.pdown_reading(path, 2e-6, 3e-6)
    assert die == pytest.approx(0.687e-6, rel=1e-6) and ctrl == pytest.approx(0.339e-6, rel=1e-6)
    # still falling over the last two microseconds: not settled
    path = wrdata(tmp_path / "q.txt", ("time", t), [("i_die", 1e-6 * (1 + np.exp(-t / 1e-6))),
                                                     ("i_ctrl", np.full_like(t, 0.3e-6))])
    with pytest.raises(MeasError):
        rnm.pdown_reading(path, 2e-6, 3e-6)
    path = wrdata(tmp_path / "r.txt", ("time", t), [("i_die", i_die)])
    with pytest.raises(MeasError):
        rnm.pdown_reading(path, 2e-6, 3e-6)


def test_state_reading(tmp_path):
    t = np.linspace(0, 100e-9, 51)
    i = np.where(t < 40e-9, 9e-3, 5.5e-3)
    path = wrdata(tmp_path / "s.txt", ("time", t), [("i_die", i), ("v(test)", np.full_like(t, 0.509))])
    current, v = rnm.state_reading(path, 50e-9, 100e-9)
    assert current == pytest.approx(5.5e-3, rel=1e-3)
    assert v == pytest.approx(0.509)
    with pytest.raises(MeasError):
        rnm.state_reading(path, 50e-9, 200e-9)


# ---- the bench's detector table ----


def model_bench():
    """benches/model.py as a module (it is a script, not a package member)."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench

def test_detector_table_power_at_port_1():
    bench = model_bench()
    text = bench.detector_table([(0.07, 0.0093), (0.14, 0.0325)], complex(0, 4.0), "tt")
    lines = text.splitlines()
    assert lines[1] == "# amplitude_mv step_mv pin_dbm" and "small-signal S21" in lines[0]
    amp, step, pin = (float(x) for x in lines[2].split())
    assert (amp, step) == (70.0, 9.3)
    # 70 mV at RFOUT through |S21| = 4: V_s = 2 x 0.07 / 4, P = V_s^2 / 400 W
    assert pin == pytest.approx(10 * math.log10(0.035 ** 2 / 400) + 30, abs=1e-3)
    assert float(lines[3].split()[2]) - pin == pytest.approx(20 * math.log10(2), abs=1e-3)


def test_detector_table_reads_back_for_the_plot(tmp_path):
    bench = model_bench()
    path = tmp_path / "detector_step.txt"
    path.write_text(bench.detector_table([(0.14, 0.0325), (0.07, 0.0093)], complex(0, 4.0), "tt"))
    cols = curves.read_detector_step(path)
    # sorted by power: the 70 mV point first, 6.02 dB below the 140 mV one
    assert list(cols["amplitude_mv"]) == [70.0, 140.0] and list(cols["step_mv"]) == [9.3, 32.5]
    assert cols["pin_dbm"][1] - cols["pin_dbm"][0] == pytest.approx(20 * math.log10(2), abs=1e-3)


# ---- the bench's transistor side: another bench's deck and post ----

def test_bench_entry_and_its_deck_with_absolute_includes():
    bench = model_bench()
    deck, post_cmd = bench.bench_entry("noise")
    assert deck == "benches/noise.cir" and post_cmd.startswith("python3 -m meas.post noise")
    text = bench.bench_deck_text(deck, "/h/header.spice", "/n/cells.spice")
    lines = text.splitlines()
    assert lines[1:3] == [".include /h/header.spice", ".include /n/cells.spice"]
    includes = [line.split()[1] for line in lines[3:] if line.lower().startswith(".include")]
    assert includes and all(Path(i).is_absolute() and Path(i).is_file() for i in includes)
    with pytest.raises(bench.BenchError):
        bench.bench_entry("no_such_bench")


def test_bench_deck_refuses_an_include_outside_the_project(tmp_path, monkeypatch):
    bench = model_bench()
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    (tmp_path / "deck.cir").write_text("* title\n.include nothing/here.cir\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.bench_deck_text("deck.cir", "h", "n")
    with pytest.raises(bench.BenchError):
        bench.bench_deck_text("missing.cir", "h", "n")


def test_bench_post_figures_and_failures(tmp_path, monkeypatch):
    bench = model_bench()
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    script = tmp_path / "post.py"
    script.write_text("import sys\nprint('nf_db = 2.7')\nprint('network_loss_db = 0.465')\n")
    figures = bench.run_post(f"{sys.executable} {script}", tmp_path)
    assert figures == {"nf_db": 2.7, "network_loss_db": 0.465}
    assert bench.bench_figure(figures, "nf_db", "post") == 2.7
    with pytest.raises(bench.BenchError):
        bench.bench_figure(figures, "step_mv", "post")
    for garbled in ("nf_db is 2.7", "nf_db = abc", "nf_db = nan"):
        script.write_text(f"print('{garbled}')\n")
        with pytest.raises(bench.BenchError):
            bench.run_post(f"{sys.executable} {script}", tmp_path)
    script.write_text("print('nf_db is 2.7')\n")
    with pytest.raises(bench.BenchError):
        bench.run_post(f"{sys.executable} {script}", tmp_path)
    script.write_text("import sys\nsys.exit(2)\n")
    with pytest.raises(bench.BenchError):
        bench.run_post(f"{sys.executable} {script}", tmp_path)


# ---- the bench's two-tone side ----

def test_model_two_tone_figures_and_a_missing_level():
    bench = model_bench()
    figures = {f"two_tone_m{-dbm}_{kind}_dbm": dbm + (12.0 if kind == "tone" else 3 * dbm + 14.0)
               for dbm in bench.TWO_TONE_DBM for kind in ("tone", "im3")}
    levels = bench.model_two_tone(figures)
    assert levels[-40] == {"tone_low": -28.0, "tone_high": -28.0, "im3_low": -146.0, "im3_high": -146.0}
    del figures["two_tone_m30_im3_dbm"]
    with pytest.raises(bench.BenchError, match="-30 dBm"):
        bench.model_two_tone(figures)


def thevenin_files(folder, lines, equivalent, centre=(1.0, 1.0)):
    rows = [f"{f:e} {a.real:e} {a.imag:e} {b.real:e} {b.imag:e}"
            for f, a, b in zip((2.42e9, 2.44e9, 2.46e9, 2.48e9), lines, equivalent)]
    (folder / "thevenin.txt").write_text("frequency lines lines equivalent equivalent\n" + "\n".join(rows) + "\n")
    a, b = centre
    (folder / "thevenin_centre.txt").write_text("frequency lines lines equivalent equivalent\n"
                                                f"2.45e9 {a.real:e} {a.imag:e} {b.real:e} {b.imag:e}\n")


def test_thevenin_error_known_ratios(tmp_path):
    """The equivalent 1 dB high at 2.42 GHz and 2 degrees ahead at 2.48 GHz, about a centre that is
    turned by 55 degrees."""
    bench = model_bench()
    turn = np.exp(1j * np.radians(55))
    lines = [complex(0.8, 0.1)] * 4
    equivalent = [lines[0] * turn * 10 ** (1 / 20), lines[1] * turn, lines[2] * turn,
                  lines[3] * turn * np.exp(1j * np.radians(2))]
    thevenin_files(tmp_path, lines, equivalent, (complex(0.8, 0.1), complex(0.8, 0.1) * turn))
    errors, spread = bench.thevenin_error(tmp_path)
    assert errors == pytest.approx({2420: 1.0, 2440: 0.0, 2460: 0.0, 2480: 0.0}, abs=1e-5)
    assert spread == pytest.approx(2.0, abs=1e-4)


def test_thevenin_error_refuses_missing_points(tmp_path):
    bench = model_bench()
    thevenin_files(tmp_path, [complex(1, 0)] * 4, [complex(1, 0)] * 4)
    text = (tmp_path / "thevenin.txt").read_text().splitlines()
    (tmp_path / "thevenin.txt").write_text("\n".join(text[:3]) + "\n")
    with pytest.raises(MeasError):
        bench.thevenin_error(tmp_path)
    thevenin_files(tmp_path, [complex(1, 0)] * 4, [complex(1, 0)] * 4)
    (tmp_path / "thevenin_centre.txt").unlink()
    with pytest.raises(MeasError, match="missing"):
        bench.thevenin_error(tmp_path)


def test_transistor_two_tone_refuses_a_missing_run(tmp_path):
    bench = model_bench()
    with pytest.raises(MeasError, match="missing"):
        bench.transistor_two_tone(tmp_path)


def test_two_tone_table_reads_back_for_the_plot(tmp_path):
    bench = model_bench()
    transistors = {dbm: {"tone_low": dbm + 12.0, "tone_high": dbm + 11.9, "im3_low": 3 * dbm + 33.0,
                         "im3_high": 3 * dbm + 33.5} for dbm in bench.TWO_TONE_DBM}
    model = {dbm: {"tone_low": dbm + 12.1, "tone_high": dbm + 12.1, "im3_low": 3 * dbm + 32.0,
                   "im3_high": 3 * dbm + 32.0} for dbm in bench.TWO_TONE_DBM}
    path = tmp_path / "twotone.txt"
    path.write_text(bench.two_tone_table(transistors, model, "tt"))
    cols = curves.read_two_tone(path)
    assert list(cols["pin_dbm"]) == sorted(bench.TWO_TONE_DBM)
    k = list(cols["pin_dbm"]).index(-40)
    assert (cols["tone_low_dbm"][k], cols["im3_high_dbm"][k], cols["model_im3_dbm"][k]) == (-28.0, -86.5, -88.0)
