"""The parameters of the real-number model (model/nipmatchlna_rnm.sv) from block simulations.

The model bench (benches/model.py) runs the decks of benches/model/ at one corner and calls these
functions on their files; each figure is taken at a block's own terminals, never from the chain:

    admittance      Y = I / V of a one-port (the RF pad, the detector's input) at 2.45 GHz
    y_matrix        the two-port Y = I V^-1 from two runs, one port driven in each (the LNA)
    network         the board network's ABCD at 2.45 GHz from design/match.py and its committed values
    multipole_network   the same for the multi-pole network
    route_caps      the die top's route estimates on RFIN and RFOUT
    tone_amplitudes, compression   the LNA's compression law from a tone sweep
    detector_steps, fit_detector_law   the detector's step against the tone's amplitude, and its
                    law's two constants (det_law)
    fit_zero_law    the zero's shift with the tone in DET_ZERO: the same law, its own gain
    state_reading   supply current and test-pad voltage in one state
    pdown_reading   the die's current under power-down and the controller's share
    noise_runs, noise_parameters   a two-port's noise parameters (F_min, R_n, Y_opt) from its added
                    noise current referred to its input across several source admittances
    params_text     the model's parameter file

Any input that is missing, garbled, not finite or out of its range raises MeasError.
"""
import math
import re
import sys
from pathlib import Path

import numpy as np

from meas import MeasError, spice_number
from meas.sparam import at_frequency
from meas.tone import tone_fit
from meas.waves import read_wrdata
from meas.window import window_mean

ROOT = Path(__file__).resolve().parent.parent
F_RF = 2.45e9            # Hz, the tone
K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19
T0 = 290.0              # K, the noise factor's reference

# ---- small-signal blocks ----


def admittance(path, f=F_RF):
    """Y = i / v at f of a one-port: a wrdata file of complex v and i (i into the port)."""
    w = read_wrdata(path, scale="frequency", need=("v", "i"), min_points=1)
    v = at_frequency(w.scale, w["v"], f, f"v in {path}")
    i = at_frequency(w.scale, w["i"], f, f"i in {path}")
    if v == 0:
        raise MeasError(f"{path}: no voltage at the port")
    return complex(i / v)


def y_matrix(path1, path2, f=F_RF):
    """The two-port's Y at f from two runs (files of v1 i1 v2 i2, currents into the ports): column j of
    V and I holds run j, and I = Y V for both runs at once, so Y = I V^-1."""
    cols_v, cols_i = [], []
    for path in (path1, path2):
        w = read_wrdata(path, scale="frequency", need=("v1", "i1", "v2", "i2"), min_points=1)
        cols_v.append([at_frequency(w.scale, w[k], f, f"{k} in {path}") for k in ("v1", "v2")])
        cols_i.append([at_frequency(w.scale, w[k], f, f"{k} in {path}") for k in ("i1", "i2")])
    v = np.array(cols_v, complex).T
    i = np.array(cols_i, complex).T
    det = v[0, 0] * v[1, 1] - v[0, 1] * v[1, 0]
    if abs(det) <= 1e-9 * max(np.max(np.abs(v)) ** 2, 1e-300):
        raise MeasError(f"{path1}, {path2}: the two runs drive the ports alike (V is singular)")
    return i @ np.linalg.inv(v)


# ---- the board network ----

def _match_module():
    sys.path.insert(0, str(ROOT / "design"))
    try:
        import match
    finally:
        sys.path.pop(0)
    return match


def spice_params(text, where):
    """The .param assignments of a SPICE file: {name: float}."""
    values = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[6:]):
            try:
                values[name] = float(value)
            except ValueError:
                raise MeasError(f"{where}: .param {name} = {value} is not a number") from None
            if not math.isfinite(values[name]):
                raise MeasError(f"{where}: .param {name} = {value} is not finite")
    return values


def _values(values_path):
    """The parameters of a generated values file."""
    path = Path(values_path)
    if not path.is_file():
        raise MeasError(f"{path}: missing")
    return path, spice_params(path.read_text(), str(path))


def _require(p, need, path):
    missing = [n for n in need if n not in p]
    if missing:
        raise MeasError(f"{path}: lacks {', '.join(missing)}")


def _check_line_constants(p, prefix, lines, path):
    """Each line's R', L', C' in the file must be those design/match.py makes of its impedance."""
    match = _match_module()
    for stem, z in lines:
        made = match.line_rlc(z)
        given = tuple(p[f"{prefix}_{k}_{stem}"] for k in "rlc")
        if not np.allclose(made, given, rtol=2e-5, atol=0):
            raise MeasError(f"{path}: the {stem}'s R', L', C' {given} are not the script's {made}")


def network(values_path, f=F_RF):
    """ABCD of the board network at f, port 1 to the pad, from design/match.py's network_abcd on the
    committed values (board/match_values.inc). The file's line constants and its Thevenin equivalent
    must be those the script makes of its lengths, or the file was not made by this script."""
    path, p = _values(values_path)
    _require(p, ("match_z1", "match_len_line", "match_len_stub", "match_r_line", "match_l_line", "match_c_line",
                 "match_r_stub", "match_l_stub", "match_c_stub", "match_l_via", "match_th_r", "match_th_l",
                 "match_th_gain"), path)
    match = _match_module()
    net = {"z1": p["match_z1"], "l_line": p["match_len_line"], "l_stub": p["match_len_stub"], "l_via": p["match_l_via"]}
    if min(net.values()) <= 0:
        raise MeasError(f"{path}: a line impedance, length or via is not positive")
    _check_line_constants(p, "match", (("line", net["z1"]), ("stub", match.Z0)), path)
    (a, b), (c, d) = match.network_abcd(net, f)
    z_th, gain = match.thevenin(net, match.F_TONE)
    if not (np.isclose(z_th.real, p["match_th_r"], rtol=2e-5)
            and np.isclose(z_th.imag / (2 * math.pi * match.F_TONE), p["match_th_l"], rtol=2e-5)
            and np.isclose(abs(gain), p["match_th_gain"], rtol=2e-5)):
        raise MeasError(f"{path}: its Thevenin equivalent is not the one its lengths give")
    return complex(a), complex(b), complex(c), complex(d)


def multipole_network(values_path, f=F_RF):
    """ABCD of the multi-pole board network at f, port 1 to the pad, from design/match.py's
    network_abcd on the committed values (board/multipole_values.inc), whose line constants must be
    those the script makes of their impedances."""
    path, p = _values(values_path)
    if "mp_order" not in p or p["mp_order"] != int(p["mp_order"]) or p["mp_order"] < 1:
        raise MeasError(f"{path}: no order of poles in it")
    order = int(p["mp_order"])
    _require(p, [f"mp_len_stub{i}" for i in range(1, order + 1)] + [f"mp_len_res{i}" for i in range(1, order)]
             + ["mp_len_line", "mp_z_res", "mp_z_line", "mp_l_via"]
             + [f"mp_{k}_{stem}" for stem in ("res", "line", "stub") for k in "rlc"], path)
    match = _match_module()
    net = {"stubs": [p[f"mp_len_stub{i}"] for i in range(1, order + 1)],
           "resonators": [p[f"mp_len_res{i}"] for i in range(1, order)],
           "l_line": p["mp_len_line"], "z_res": p["mp_z_res"], "z_line": p["mp_z_line"], "l_via": p["mp_l_via"]}
    if min(net["stubs"] + net["resonators"] + [net["l_line"], net["z_res"], net["z_line"], net["l_via"]]) <= 0:
        raise MeasError(f"{path}: a line impedance, length or via is not positive")
    _check_line_constants(p, "mp", (("res", net["z_res"]), ("line", net["z_line"]), ("stub", match.Z0)), path)
    (a, b), (c, d) = match.network_abcd(net, f)
    return complex(a), complex(b), complex(c), complex(d)


def route_caps(die_top_path, names=("Cwrfin", "Cwrfout")):
    """The die top's route estimates by element name: {name: farad}. Each must appear once, as a
    capacitor from its net to VSS."""
    path = Path(die_top_path)
    if not path.is_file():
        raise MeasError(f"{path}: missing")
    caps = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] in names:
            if len(words) != 4 or words[2].upper() != "VSS":
                raise MeasError(f"{path}: '{line.strip()}' is not 'NAME NET VSS VALUE'")
            if words[0] in caps:
                raise MeasError(f"{path}: {words[0]} appears twice")
            caps[words[0]] = spice_number(words[3])
    missing = [n for n in names if n not in caps]
    if missing:
        raise MeasError(f"{path}: no {', '.join(missing)}")
    if any(not 0 <= c < 1e-9 for c in caps.values()):
        raise MeasError(f"{path}: a route estimate outside 0 to 1 nF: {caps}")
    return caps


# ---- compression ----

SETTLE_TOL = 0.01        # relative change of a tone's amplitude between the run's two last windows


def tone_amplitudes(path, window, f=F_RF):
    """Amplitudes at IN and OUT of one tone run, fitted over its last `window` seconds; each must
    agree within SETTLE_TOL with the fit over the window before."""
    w = read_wrdata(path, scale="time", need=("v(in)", "v(out)"))
    t = w.scale
    t_end = t[-1]
    if t_end - 2 * window < t[0]:
        raise MeasError(f"{path}: the run ({t_end:g} s) is shorter than two windows of {window:g} s")
    amps = []
    for name in ("v(in)", "v(out)"):
        late = tone_fit(t, w[name], f, t_end - window, t_end, f"{name} in {path}")[0]
        early = tone_fit(t, w[name], f, t_end - 2 * window, t_end - window, f"{name} in {path}")[0]
        if late <= 0 or abs(late - early) > SETTLE_TOL * late:
            raise MeasError(f"{path}: {name}'s amplitude moves from {early:.6g} to {late:.6g} V between "
                            "the last two windows: not settled")
        amps.append(late)
    return amps[0], amps[1]


def knee_db(a, a1db, q):
    """The LNA's compression in dB at input amplitude a: c = (1 + (10^(q/10) - 1) (a / a1db)^2)^(-1/(2q)),
    so that c(a1db) = -1 dB. Small amplitudes lose gain as a^2, a third-order term, and q shapes the knee."""
    return -10 / q * np.log10(1 + (10 ** (q / 10) - 1) * (np.asarray(a) / a1db) ** 2)


def crossing(x, y, k, level):
    """Where y falls through `level` between points k-1 and k (y[k-1] > level >= y[k]): the parabola
    through those two and a third neighbour (k-2, else k+1), solved in that interval; linear where
    there is no third point or the parabola leaves the interval."""
    x0, x1, y0, y1 = x[k - 1], x[k], y[k - 1], y[k]
    linear = x0 + (x1 - x0) * (level - y0) / (y1 - y0)
    j = k - 2 if k >= 2 else (k + 1 if k + 1 < len(x) else None)
    if j is None:
        return float(linear)
    coef = np.polyfit([x[j], x0, x1], [y[j], y0, y1], 2)
    roots = np.roots(coef - np.array([0.0, 0.0, level]))
    inside = [r.real for r in roots if abs(r.imag) < 1e-12 and x0 <= r.real <= x1]
    return float(inside[0]) if len(inside) == 1 else float(linear)


KNEE_Q = (0.05, 10.0)
KNEE_FIT_TOL_DB = 0.1


def one_db_point(points):
    """From [(A_in, A_out)] of a tone sweep, the smallest amplitude first: the input amplitude at which
    the gain has fallen 1 dB from the smallest one's (parabolic between the points about it), with
    each point's gain and compression in dB."""
    if len(points) < 3:
        raise MeasError(f"a compression sweep needs 3 amplitudes at least, got {len(points)}")
    a_in = np.array([p[0] for p in points], float)
    a_out = np.array([p[1] for p in points], float)
    if np.any(a_in <= 0) or np.any(a_out <= 0) or not np.all(np.isfinite(a_in * a_out)):
        raise MeasError("a tone sweep holds an amplitude that is not positive")
    if np.any(np.diff(a_in) <= 0):
        raise MeasError("the tone sweep's input amplitudes do not increase")
    gain = a_out / a_in
    c_db = 20 * np.log10(gain / gain[0])
    below = np.nonzero(c_db <= -1.0)[0]
    if len(below) == 0:
        raise MeasError(f"the sweep up to {a_in[-1]:.4g} V never compresses by 1 dB (least {np.min(c_db):.3f} dB)")
    k = below[0]
    if k == 0:
        raise MeasError("the smallest amplitude is compressed already")
    return {"a1db": crossing(a_in, c_db, k, -1.0), "a_in": a_in, "gain": gain, "c_db": c_db}


def compression(points):
    """The law knee_db fitted by least squares in dB to a tone sweep's every point down to -6 dB (as
    one_db_point takes it), each gain taken against the smallest one's as the law itself compresses
    it. Returns the small-signal gain, the fitted a1db and q, and the worst misfit."""
    sweep = one_db_point(points)
    a_in, gain, c_db = sweep["a_in"], sweep["gain"], sweep["c_db"]
    use = c_db >= -6.0

    # a coarse grid about the sweep's own 1 dB crossing, then a finer one between the best point's
    # neighbours
    a1 = sweep["a1db"] * np.linspace(0.9, 1.1, 81)
    q = np.exp(np.linspace(np.log(KNEE_Q[0]), np.log(KNEE_Q[1]), 161))
    for coarse in (True, False):
        law = knee_db(a_in[None, None, :], a1[:, None, None], q[None, :, None])
        misfit = (law - law[:, :, :1]) - c_db[None, None, :]
        i, j = np.unravel_index(np.argmin(np.sum(misfit[:, :, use] ** 2, axis=2)), misfit.shape[:2])
        if coarse and (i in (0, len(a1) - 1) or j in (0, len(q) - 1)):
            raise MeasError(f"the compression law's fit runs to the end of its range (a1db {a1[i]:.4g} V, "
                            f"q {q[j]:.3g})")
        best_a1, best_q = a1[i], q[j]
        if coarse:
            a1 = np.linspace(a1[i - 1], a1[i + 1], 81)
            q = np.exp(np.linspace(np.log(q[j - 1]), np.log(q[j + 1]), 81))
    fit_err = float(np.max(np.abs(misfit[i, j, use])))
    if fit_err > KNEE_FIT_TOL_DB:
        raise MeasError(f"the compression law misses a point of its sweep by {fit_err:.3f} dB "
                        f"({KNEE_FIT_TOL_DB:g} dB allowed)")
    small = gain[0] / 10 ** (knee_db(a_in[0], best_a1, best_q) / 20)
    return {"gain": float(small), "a1db": float(best_a1), "q": float(best_q), "fit_err_db": fit_err,
            "c_db": c_db}


# ---- the detector ----

def thermal_voltage(temp_c):
    t = float(temp_c) + 273.15
    if not t > 0:
        raise MeasError(f"temperature {temp_c} C is below absolute zero")
    return K_BOLTZMANN * t / Q_ELECTRON


def ln_i0(x):
    """ln I0(x), I0 the modified Bessel function of the first kind (asymptotic beyond x = 500)."""
    x = np.abs(np.asarray(x, float))
    small = np.log(np.i0(np.minimum(x, 500.0)))
    large = x - 0.5 * np.log(2 * np.pi * np.maximum(x, 1.0)) + np.log1p(1 / (8 * np.maximum(x, 1.0)))
    return np.where(x <= 500.0, small, large)


def det_law(a, scale, gain, u_t):
    """The detector's step: scale U_T ln I0(gain A / U_T)."""
    return scale * u_t * ln_i0(gain * np.asarray(a) / u_t)


def plateaus(t, amp, min_len):
    """(t_start, t_end, level) of each stretch where amp holds one level for min_len or longer."""
    t = np.asarray(t, float)
    amp = np.asarray(amp, float)
    tol = 1e-9 * max(float(np.max(np.abs(amp))), 1e-12)
    out = []
    k = 0
    n = len(t)
    while k < n:
        j = k
        while j + 1 < n and abs(amp[j + 1] - amp[k]) <= tol:
            j += 1
        if t[j] - t[k] >= min_len:
            out.append((float(t[k]), float(t[j]), float(amp[k])))
        k = j + 1
    return out


def detector_steps(t, v, amp, read=10e-9, settle_tol=0.02, floor=50e-6):
    """[(A, step)] from a run whose tone amplitude steps up: the first plateau at amplitude 0 gives
    the level with no tone, each later plateau its step over that level, read over its last `read`
    seconds; the mean over the `read` before must agree within settle_tol of the step (or `floor` V)."""
    flats = plateaus(t, amp, 2 * read)
    if len(flats) < 3:
        raise MeasError(f"the detector run holds {len(flats)} plateaus of its amplitude, 3 needed")
    if flats[0][2] != 0.0:
        raise MeasError("the detector run does not start with the tone off")
    zero = window_mean(t, v, flats[0][1] - read, flats[0][1], what="the detector's level with no tone")
    out = []
    last_a = 0.0
    for t0, t1, a in flats[1:]:
        if not a > last_a:
            raise MeasError(f"the detector run's amplitudes do not increase ({a:g} V after {last_a:g} V)")
        late = window_mean(t, v, t1 - read, t1, what=f"the detector's level at {a:g} V")
        early = window_mean(t, v, t1 - 2 * read, t1 - read, what=f"the detector's level at {a:g} V")
        step = late - zero
        if abs(late - early) > max(settle_tol * abs(step), floor):
            raise MeasError(f"the detector's level at {a * 1e3:.4g} mV moves by {1e3 * (late - early):.4g} mV "
                            "over its last windows: not settled")
        out.append((a, step))
        last_a = a
    return zero, out


def fit_detector_law(points, u_t):
    """(scale, gain, worst relative error) of the law fitted to [(A, step)] by least relative squares:
    for each gain the scale is linear; the gain is searched on a fine logarithmic grid."""
    a = np.array([p[0] for p in points], float)
    s = np.array([p[1] for p in points], float)
    if len(a) < 3:
        raise MeasError(f"a detector law needs 3 amplitudes at least, got {len(a)}")
    if np.any(s <= 0):
        raise MeasError(f"a detector step is not positive: {s}")
    gains = np.exp(np.linspace(np.log(1e-3), np.log(10.0), 2000))
    best = None
    for k, gain in enumerate(gains):
        f = det_law(a, 1.0, gain, u_t) / s
        scale = np.sum(f) / np.sum(f * f)
        err = np.sum((scale * f - 1) ** 2)
        if best is None or err < best[0]:
            best = (err, scale, gain, k)
    _, scale, gain, k = best
    if k in (0, len(gains) - 1):
        raise MeasError(f"the detector law's gain runs to the end of its range ({gain:g})")
    worst = float(np.max(np.abs(det_law(a, scale, gain, u_t) / s - 1)))
    return float(scale), float(gain), worst


def fit_zero_law(points, u_t, scale, floor=50e-6):
    """(gain, worst relative error) of the zero's shift with the tone in DET_ZERO, [(A, shift)], as
    the detector's own law with its scale and a gain of its own (the shunt leaves the follower's gate
    a share of the tone): shift = scale U_T ln I0(gain A / U_T). Fitted by least relative squares on
    the shifts of `floor` V or more (below, the reading's settling sets the figure, not the law);
    3 such points needed. The gain is searched on a fine logarithmic grid."""
    a = np.array([p[0] for p in points], float)
    s = np.array([p[1] for p in points], float)
    if not (np.isfinite(scale) and scale > 0):
        raise MeasError(f"the detector law's scale {scale} is not positive")
    use = s >= floor
    if np.count_nonzero(use) < 3:
        raise MeasError(f"the zero's shift reaches {floor * 1e6:.0f} uV at {np.count_nonzero(use)} amplitudes, "
                        "3 needed")
    a, s = a[use], s[use]
    gains = np.exp(np.linspace(np.log(1e-4), np.log(10.0), 4000))
    err = [np.sum((det_law(a, scale, g, u_t) / s - 1) ** 2) for g in gains]
    k = int(np.argmin(err))
    if k in (0, len(gains) - 1):
        raise MeasError(f"the zero law's gain runs to the end of its range ({gains[k]:g})")
    gain = float(gains[k])
    worst = float(np.max(np.abs(det_law(a, scale, gain, u_t) / s - 1)))
    return gain, worst


# ---- noise and supply ----

def noise_runs(folder, count, f=F_RF):
    """[(Y_s, S)] from runs K = 1..count of a noise fixture: ys_K.txt (v and i of the source admittance
    alone) gives Y_s = i / v, lnanoise_K.txt the input-referred noise current density (A/rtHz, the
    input a current source across Y_s) whose square is S (A^2/Hz)."""
    runs = []
    for k in range(1, count + 1):
        y_s = admittance(Path(folder) / f"ys_{k}.txt", f)
        path = Path(folder) / f"lnanoise_{k}.txt"
        w = read_wrdata(path, scale="frequency", need=("inoise_spectrum",), min_points=1)
        i_n = float(at_frequency(w.scale, w["inoise_spectrum"], f, f"inoise_spectrum in {path}"))
        if not i_n > 0:
            raise MeasError(f"{path}: the input-referred noise is not positive ({i_n:g})")
        runs.append((y_s, i_n ** 2))
    return runs


def noise_parameters(runs, fit_tol=1e-3):
    """A linear two-port's noise parameters from [(Y_s, S)]: S the density (A^2/Hz) of its added noise
    current referred to its input, |i_n + Y_s v_n|^2, with the source admittance Y_s noiseless. With
    the chain form's S_v = <|v_n|^2>, S_i = <|i_n|^2> and C = <v_n i_n*> = c_r + j c_i,
        S(Y_s) = S_i + |Y_s|^2 S_v + 2 (G_s c_r - B_s c_i),
    linear in the four, solved by least squares over 4 runs or more; each run must fall within
    fit_tol (relative) of the fit, or the runs do not describe one linear two-port. Then
    (R. Fujimoto, "Foundation of S-Parameter and Silicon High-Frequency Amplifier", section 3.2)
        F(Y_s) = F_min + R_n / G_s |Y_s - Y_opt|^2,   R_n = S_v / (4 k T0),
        B_opt = c_i / S_v,   G_opt = sqrt(S_i / S_v - B_opt^2),   F_min = 1 + 2 (G_opt S_v + c_r) / (4 k T0).
    Returns {fmin, rn_ohm, gopt_s, bopt_s, s_v, s_i, c} (SI units)."""
    if len(runs) < 4:
        raise MeasError(f"noise parameters need 4 source admittances at least, got {len(runs)}")
    y = np.array([complex(r[0]) for r in runs])
    s = np.array([float(r[1]) for r in runs])
    if not (np.all(np.isfinite(y)) and np.all(np.isfinite(s))):
        raise MeasError("a noise run holds a value that is not finite")
    if np.any(s <= 0):
        raise MeasError(f"a noise density is not positive: {s}")
    if np.any(y.real <= 0):
        raise MeasError(f"a source admittance has no positive conductance: {y}")
    m = np.column_stack([np.ones(len(y)), np.abs(y) ** 2, 2 * y.real, -2 * y.imag])
    # columns scaled to one, each run weighted by its own density (relative least squares)
    cols = np.max(np.abs(m), axis=0)
    if np.any(cols == 0) or np.linalg.matrix_rank(m / np.where(cols == 0, 1, cols), tol=1e-9) < 4:
        raise MeasError("the source admittances do not tell the four noise terms apart")
    x, *_ = np.linalg.lstsq(m / cols / s[:, None], np.ones(len(s)), rcond=None)
    s_i, s_v, c_r, c_i = (float(v) for v in x / cols)
    misfit = float(np.max(np.abs(m @ np.array([s_i, s_v, c_r, c_i]) / s - 1)))
    if misfit > fit_tol:
        raise MeasError(f"the noise runs miss their fit by {100 * misfit:.3g}% ({100 * fit_tol:.3g}% allowed): "
                        "not one linear two-port")
    if not (s_v > 0 and s_i > 0):
        raise MeasError(f"a noise source's density is not positive (S_v {s_v:g}, S_i {s_i:g})")
    if c_r ** 2 + c_i ** 2 > s_v * s_i * (1 + 1e-6):
        raise MeasError(f"the noise correlation |C|^2 = {c_r ** 2 + c_i ** 2:.4g} exceeds S_v S_i = {s_v * s_i:.4g}: "
                        "not a physical two-port")
    b_opt = c_i / s_v
    g2 = s_i / s_v - b_opt ** 2
    if not g2 > 0:
        raise MeasError(f"the noise correlation leaves no optimum conductance (G_opt^2 = {g2:g})")
    g_opt = math.sqrt(g2)
    k_t0 = 4 * K_BOLTZMANN * T0
    return {"fmin": 1 + 2 * (g_opt * s_v + c_r) / k_t0, "rn_ohm": s_v / k_t0, "gopt_s": g_opt,
            "bopt_s": b_opt, "s_v": s_v, "s_i": s_i, "c": complex(c_r, c_i)}


def noise_factor(y_s, fmin, rn_ohm, y_opt):
    """F(Y_s) = F_min + R_n / G_s |Y_s - Y_opt|^2."""
    y_s = complex(y_s)
    if not y_s.real > 0:
        raise MeasError(f"source admittance {y_s} has no positive conductance")
    return fmin + rn_ohm / y_s.real * abs(y_s - complex(y_opt)) ** 2


def state_reading(path, t1, t2):
    """Mean die current (A) and test-pad voltage (V) over [t1, t2] of one state's transient."""
    w = read_wrdata(path, scale="time", need=("i_die", "v(test)"))
    return (window_mean(w.scale, w["i_die"], t1, t2, what=f"i_die in {path}"),
            window_mean(w.scale, w["v(test)"], t1, t2, what=f"v(test) in {path}"))


def pdown_reading(path, t1, t2, settle_tol=0.02):
    """Mean die current and the controller's own (A) over [t1, t2] of the power-down transient; the
    die's must agree within settle_tol (relative) with its mean over the same span just before."""
    w = read_wrdata(path, scale="time", need=("i_die", "i_ctrl"))
    late = window_mean(w.scale, w["i_die"], t1, t2, what=f"i_die in {path}")
    early = window_mean(w.scale, w["i_die"], 2 * t1 - t2, t1, what=f"i_die in {path}")
    if not late > 0:
        raise MeasError(f"{path}: the die's current under power-down is not positive ({late:g} A)")
    if abs(late - early) > settle_tol * late:
        raise MeasError(f"{path}: the power-down current moves from {early:.4g} to {late:.4g} A: not settled")
    return late, window_mean(w.scale, w["i_ctrl"], t1, t2, what=f"i_ctrl in {path}")


# ---- the parameter file ----

def params_text(values, header_lines):
    """The model's parameter file: the header as comments, then `name = value` in the given order."""
    lines = [f"# {h}" if h else "#" for h in header_lines]
    for name, value in values.items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise MeasError(f"'{name}' is not a parameter name")
        value = float(value)
        if not math.isfinite(value):
            raise MeasError(f"parameter {name} is not finite ({value})")
        lines.append(f"{name} = {value:.10g}")
    return "\n".join(lines) + "\n"
