"""Curves for the datasheet's plots, computed the way the posts (meas.post) compute their figures at
one point: S-parameters over a sweep from the port files, the noise figure at every point of the noise
sweep with the board lines' noise added, the detector's step against input power, and the start-up
records with their events, final values and settling times. Any input that is missing, empty, garbled
or not finite raises MeasError naming the file.
"""
import math
import os
import re
import shlex

import numpy as np

from meas import MeasError
from meas import noise, sparam, timing
from meas.post import startup_cases, two_port_files
from meas.waves import number_rows, read_in, text_lines


def s_params(folder, stem, span):
    """Frequencies and the four S-parameters by name, from STEM_p1.txt and STEM_p2.txt of `folder`,
    whose sweep must cover `span` (Hz)."""
    f, s = two_port_files(folder, stem, span)
    return f, sparam.two_port(s)


def mu(folder, stem, span):
    """Frequencies and Edwards-Sinsky mu from STEM_p1.txt and STEM_p2.txt."""
    f, s = two_port_files(folder, stem, span)
    return f, sparam.mu(s)


def noise_figure(folder, t_board):
    """Frequencies and the noise factor F (linear) at every point of noise.txt: F_sim from the .noise
    run plus the board lines' noise (L_a - 1) T_board / T0, L_a from the network's files net_p1.txt and
    net_p2.txt, which must hold the same frequency points."""
    w = read_in(folder, "noise.txt", scale="frequency", need=("inoise_spectrum",))
    inoise = w["inoise_spectrum"]
    if np.any(inoise < 0):
        raise MeasError("noise.txt: inoise_spectrum holds a negative density")
    f, s = two_port_files(folder, "net", (w.scale[0], w.scale[-1]))
    if len(f) != len(w.scale) or not np.allclose(f, w.scale, rtol=sparam.FREQ_TOL, atol=0):
        raise MeasError("noise.txt and net_p1.txt hold different frequency points: the network's "
                        "available loss is needed at each point of the noise sweep")
    p = sparam.two_port(s)
    la = noise.available_loss(p["s21"], p["s22"])
    return f, noise.f_total(noise.f_sim(inoise), la, t_board)


def run_temperature(path):
    """The temperature (C) that a run's deck sets by its one `.temp` line."""
    if not os.path.isfile(path):
        raise MeasError(f"{path}: missing (the run's deck)")
    with open(path, encoding="ascii", errors="replace") as fh:
        temps = [line.split()[1:] for line in fh if line.lower().startswith(".temp")]
    if len(temps) != 1 or len(temps[0]) != 1:
        raise MeasError(f"{path}: {len(temps)} .temp lines, or one with other than a single value; "
                        "one is expected")
    try:
        value = float(temps[0][0])
    except ValueError:
        raise MeasError(f"{path}: .temp '{temps[0][0]}' is not a number") from None
    if not math.isfinite(value):
        raise MeasError(f"{path}: .temp is not finite")
    return value


DETECTOR_COLUMNS = ("amplitude_mv", "step_mv", "pin_dbm")
TWO_TONE_COLUMNS = ("pin_dbm", "tone_low_dbm", "tone_high_dbm", "im3_low_dbm", "im3_high_dbm", "model_tone_dbm",
                    "model_im3_dbm")


def commented_table(path, columns, writer):
    """A file that opens with lines starting with #, one of them `# NAME ...` naming `columns` (in any
    order) and the others comments, then one line of numbers a point; later lines starting with # are
    comments too. Returns a dict of arrays by name, sorted by pin_dbm, which no two points share."""
    lines = text_lines(path, writer)
    header = None
    for line in lines:
        words = line.split()
        if not words or words[0] != "#":
            break
        if sorted(words[1:]) == sorted(columns):
            header = words
            break
    if header is None:
        raise MeasError(f"{path}: no line '# {' '.join(columns)}' among the comments before the first point")
    names = header[1:]
    rows = number_rows(lines, path, len(names), comments=True)
    if len(rows) < 2:
        raise MeasError(f"{path}: {len(rows)} points, at least 2 needed for a curve")
    data = np.array(rows)
    cols = {name: data[:, k] for k, name in enumerate(names)}
    order = np.argsort(cols["pin_dbm"], kind="stable")
    cols = {name: x[order] for name, x in cols.items()}
    if np.any(np.diff(cols["pin_dbm"]) == 0):
        raise MeasError(f"{path}: one input power given twice")
    return cols


def read_detector_step(path):
    """The detector's step against input power (the model bench's detector_step.txt)."""
    cols = commented_table(path, DETECTOR_COLUMNS, "the model bench")
    if np.any(cols["amplitude_mv"] <= 0):
        raise MeasError(f"{path}: an amplitude that is not positive")
    return cols


def read_two_tone(path):
    """Each output tone and third-order product against the power of each tone, of the transistors and
    of the model (the model_twotone bench's twotone.txt)."""
    return commented_table(path, TWO_TONE_COLUMNS, "the model_twotone bench")


def startup_post_args(path):
    """The case arguments (--case NAME --event ...) of the `meas.post startup` command that a run's
    post.log.cmd records."""
    if not os.path.isfile(path):
        raise MeasError(f"{path}: missing (the run's post command)")
    with open(path, encoding="ascii", errors="replace") as fh:
        text = fh.read()
    found = []
    try:
        for token in shlex.split(text):
            m = re.search(r"-m\s+meas\.post\s+startup\s+(.*)$", token, re.S)
            if m:
                found.append(shlex.split(m.group(1)))
    except ValueError as e:
        raise MeasError(f"{path}: garbled ({e})") from None
    if len(found) != 1:
        raise MeasError(f"{path}: {len(found)} 'meas.post startup' commands, one expected")
    return found[0]


class StartupCase:
    """One start-up record: time t (s), die current i (A), the event settling is counted from, the
    final current and the settling time (s from the event), as meas.post startup takes them."""

    def __init__(self, name, t, i, t_event, final, settle):
        self.name, self.t, self.i = name, t, i
        self.t_event, self.final, self.settle = t_event, final, settle


def startup(folder, args):
    """The cases of `meas.post startup ARGS` read from `folder` (startup_NAME.txt each)."""
    cases = []
    for name, kind, t_event in startup_cases(args):
        fname = f"startup_{name}.txt"
        w = read_in(folder, fname, scale="time", need=("v(vdd)", "i_die"))
        t, i = w.scale, w["i_die"]
        if kind == "vdd98":
            t_event = timing.vdd98_event(t, w["v(vdd)"], f"v(vdd) in {fname}")
        elif not t[0] <= t_event < t[-1]:
            raise MeasError(f"{fname}: the release time {t_event:g} s is outside the run")
        final = timing.final_value(t, i, f"i_die in {fname}")
        settle = timing.settle_time(t, i, t_event, f"i_die in {fname}")
        cases.append(StartupCase(name, t, i, t_event, final, settle))
    return cases


def extracted_cells(path):
    """The cells that a run's cells.spice holds as extracted layout, and those it holds as schematic,
    from the comment line that opens each cell (`* NAME, extracted by the project` or `* NAME`)."""
    if not os.path.isfile(path):
        raise MeasError(f"{path}: missing (the run's cells): whether a figure comes from extracted "
                        "layout is unknown")
    extracted, schematic = [], []
    with open(path, encoding="ascii", errors="replace") as fh:
        lines = fh.read().splitlines()
    for k, line in enumerate(lines[:-1]):
        m = re.fullmatch(r"\.subckt\s+(\S+)\b.*", lines[k + 1].strip(), re.I)
        if not m or not line.startswith("*"):
            continue
        name = m.group(1)
        # the comment right above the .subckt names the cell; the one above it says where it came from
        above = lines[k - 1].strip() if k > 0 else ""
        if above.lower() == f"* {name.lower()}, extracted by the project":
            extracted.append(name)
        elif line.strip().lower() == f"* {name.lower()}":
            schematic.append(name)
    if not extracted and not schematic:
        raise MeasError(f"{path}: no cell found")
    return extracted, schematic
