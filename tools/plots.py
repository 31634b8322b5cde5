"""The datasheet's plots, from one finished sign-off run's folder.

    python3 tools/plots.py [RUN] [--out doc/img]      (make plots RUN=build/signoff/nipmatchlna)

RUN is the folder that `signoff run signoff/nipmatchlna.toml` leaves (spec/BENCH/CORNER/ with each
run's deck, log and data files). Writes into --out:
    s_params.png     S21 and S11 of die A behind the board network, 1.5 to 3.5 GHz (bench sparam)
    networks.png     S21 and S11 behind the one-pole and the multi-pole networks, 1.5 to 8 GHz (bench
                     sparam, its runs with multipole = 1 beside the others)
    noise_figure.png noise figure with the network, 2.2 to 2.7 GHz (bench noise)
    stability.png    Edwards-Sinsky mu of the die alone, 0.1 to 20 GHz (bench sparam)
    detector.png     the detector's step against input power (bench model, detector_step.txt)
    two_tone.png     each output tone and third-order product against the power of each tone, the
                     transistors beside the model, with the lines of slope 1 and 3 (bench model_twotone)
    startup.png      the die's supply current after power-down release and supply ramps (bench startup)
    plots.txt        which run folder and which files each PNG came from
at the corners of the specification, with the limits of its rows, both read from the locked limits
file. The figures are computed by meas.curves the way the benches' posts compute their printed ones.
Every plot is tried; a plot whose input is missing or garbled is not made, its old PNG is removed,
plots.txt says why, and the script exits with status 1.
"""
import argparse
import io
import os
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402  (comes with matplotlib)

from meas import MeasError, curves, noise, sparam, twotone  # noqa: E402
from meas.post import BAND, F_RF, WIDE  # noqa: E402

LIMITS = ROOT / "signoff" / "nipmatchlna.limits.toml"
SIZE = (6.4, 4.0)  # inches, at DPI: 640 x 400 pixels
DPI = 100
PALETTE_STEPS = 8
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_hot": "tab:green"}
PLOT_SPAN = (1.5e9, 3.5e9)   # Hz, the around-band plot
NETWORK_SPAN = (1.5e9, 8e9)  # Hz, the two networks' plot
REJECTION_AT = (2.0e9, 2.9e9)
NOISE_SPAN = (2.2e9, 2.7e9)  # Hz, the noise bench's sweeps
DETECTOR_PIN_DBM = -25.0     # the specification's tone for the detector step
# the startup bench's cases (benches/startup.cir), by the names its post command gives them
CASE_TITLES = {"pd": "pd: PD released", "ramp1": "ramp1: VDD in 1 us", "ramp10": "ramp10: VDD in 10 us"}
LIMIT_STYLE = {"color": "tab:purple", "lw": 2.0}


class PlotError(Exception):
    """A plot that cannot be made from the run's folder."""


def read_limits(path=LIMITS):
    """Corner names and {row: (kind, value)} of the locked limits file."""
    try:
        with open(path, "rb") as fh:
            lock = tomllib.load(fh)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise PlotError(f"{path}: {e}") from None
    corners = [c["name"] for c in lock.get("corner", [])]
    rows = {}
    for row in lock.get("spec", []):
        for kind in ("min", "max"):
            if kind in row:
                rows[row["name"]] = (kind, float(row[kind]))
    if not corners:
        raise PlotError(f"{path}: no corners")
    return corners, rows


def limit(rows, name, kind):
    if name not in rows or rows[name][0] != kind:
        raise PlotError(f"the limits file has no row '{name}' with a {kind}")
    return rows[name][1]


class Run:
    """A sign-off run's folder: spec/BENCH/CORNER/ for each bench and corner."""

    def __init__(self, folder):
        self.folder = Path(folder)
        if not (self.folder / "spec").is_dir():
            raise PlotError(f"{self.folder}: no spec/ folder: not a sign-off run's folder")
        try:
            self.name = str(self.folder.resolve().relative_to(ROOT))
        except ValueError:
            self.name = str(self.folder.resolve())

    def inside(self, path):
        """A path of the run's folder, relative to it."""
        return str(Path(path).relative_to(self.folder))

    def dir(self, bench, corner):
        d = self.folder / "spec" / bench / corner
        if not d.is_dir():
            raise PlotError(f"{d}: missing (bench {bench} did not run at {corner})")
        return d

    def source(self, bench, corner):
        """What the bench simulated at that corner: its extracted and schematic cells."""
        extracted, schematic = curves.extracted_cells(self.dir(bench, corner) / "cells.spice")
        parts = []
        if extracted:
            parts.append(", ".join(extracted) + " extracted layout (C)")
        if schematic:
            parts.append(", ".join(schematic) + " schematic")
        return "transistors: " + "; ".join(parts)


def same_source(run, bench, corners):
    """The one description of the cells that a bench simulated at all the corners."""
    found = {run.source(bench, c) for c in corners}
    if len(found) != 1:
        raise PlotError(f"bench {bench} simulated different cells at different corners: {sorted(found)}")
    return found.pop()


def figure(title, note):
    """A figure with its title on top and the note (run, bench, files, source) at the bottom."""
    fig = plt.figure(figsize=SIZE, dpi=DPI)
    fig.suptitle(title, fontsize=10, y=0.985)
    fig.text(0.01, 0.008, textwrap.fill(note, 124), ha="left", va="bottom", fontsize=6.3, color="0.25")
    return fig


def save(fig, out, name):
    """The figure as a PNG on the palette of its own colours (small; the lines stay sharp)."""
    path = Path(out) / name
    buf = io.BytesIO()
    fig.savefig(buf, dpi=DPI, format="png")
    plt.close(fig)
    buf.seek(0)
    image = Image.open(buf).convert("RGB").quantize(palette=palette(), dither=Image.Dither.NONE)
    image.save(path, optimize=True)
    return path


def palette():
    """A palette image of the plots' own colours, each blended with white in PALETTE_STEPS steps (the
    anti-aliased edges), and a grey ramp."""
    bases = [matplotlib.colors.to_rgb(c) for c in [*COLOURS.values(), LIMIT_STYLE["color"]]]
    steps = np.linspace(0.0, 1.0, PALETTE_STEPS)
    rgb = [tuple(1.0 - s * (1.0 - np.array(b))) for b in bases for s in steps]
    rgb += [(g, g, g) for g in np.linspace(0.0, 1.0, 32)]
    flat = [int(round(255 * x)) for colour in rgb for x in colour]
    image = Image.new("P", (1, 1))
    image.putpalette(flat + flat[:3] * (256 - len(rgb)))
    return image


def band_shade(ax):
    ax.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.88", lw=0, zorder=0)


def plot_s_params(run, corners, rows, out):
    s21_min, s11_max = limit(rows, "s21", "min"), limit(rows, "s11", "max")
    files = []
    top = s21_min
    fig = figure("S-parameters of the core behind the board network, 50 ohm ports",
                 f"run {run.name}, bench sparam (sp_plot_p1/p2.txt); "
                 f"{same_source(run, 'sparam', corners)}; board lines (LTRA). "
                 f"Grey: the band {BAND[0] / 1e9:.3f}-{BAND[1] / 1e9:.4f} GHz; purple: limits.")
    ax21 = fig.add_axes([0.1, 0.69, 0.87, 0.23])
    ax11 = fig.add_axes([0.1, 0.44, 0.87, 0.23], sharex=ax21)
    ax22 = fig.add_axes([0.1, 0.19, 0.87, 0.23], sharex=ax21)
    for c in corners:
        d = run.dir("sparam", c)
        f, p = curves.s_params(d, "sp_plot", PLOT_SPAN)
        files += [d / "sp_plot_p1.txt", d / "sp_plot_p2.txt"]
        ax21.plot(f / 1e9, sparam.db20(p["s21"]), color=COLOURS.get(c), lw=1.2, label=c)
        top = max(top, float(np.max(sparam.db20(p["s21"]))))
        ax11.plot(f / 1e9, sparam.db20(p["s11"]), color=COLOURS.get(c), lw=1.2, label=c)
        ax22.plot(f / 1e9, sparam.db20(p["s22"]), color=COLOURS.get(c), lw=1.2)
        ax22.plot(f / 1e9, sparam.db20(p["s12"]), color=COLOURS.get(c), lw=1.0, ls="--")
    for ax in (ax21, ax11, ax22):
        band_shade(ax)
        ax.grid(True, lw=0.3)
        ax.tick_params(labelsize=8)
    ax21.plot([F_RF / 1e9], [s21_min], marker="^", ms=7, ls="none", color=LIMIT_STYLE["color"])
    ax21.text(0.02, 0.88, f"limit: S21 >= {s21_min:g} dB at {F_RF / 1e9:g} GHz (triangle)",
              transform=ax21.transAxes, fontsize=7, color=LIMIT_STYLE["color"], va="top")
    ax11.plot([BAND[0] / 1e9, BAND[1] / 1e9], [s11_max, s11_max], **LIMIT_STYLE)
    ax11.text(0.02, 0.08, f"limit: S11 <= {s11_max:g} dB over the band (bar)", transform=ax11.transAxes,
              fontsize=7, color=LIMIT_STYLE["color"], va="bottom")
    ax21.set_ylabel("S21 (dB)", fontsize=8)
    ax21.set_ylim(top=top + 6)  # room for the limit's label above the curves
    ax11.set_ylabel("S11 (dB)", fontsize=8)
    ax22.set_ylabel("S22, S12 (dB)", fontsize=8)
    ax22.text(0.02, 0.92, "solid: S22 (RFOUT); dashed: S12 (reverse, through the network)",
              transform=ax22.transAxes, fontsize=7, va="top")
    ax22.set_xlabel("frequency (GHz)", fontsize=8)
    ax22.set_xlim(PLOT_SPAN[0] / 1e9, PLOT_SPAN[1] / 1e9)
    plt.setp(ax21.get_xticklabels(), visible=False)
    plt.setp(ax11.get_xticklabels(), visible=False)
    ax11.legend(fontsize=7, ncol=2, loc="lower right")
    return save(fig, out, "s_params.png"), files


def multipole_dir(run, corner):
    """The sparam bench's run at a corner with multipole = 1 and nothing else set: CORNER_multipole_1.
    The rows that also set the supply, and the mismatch samples, run in folders with longer names."""
    return run.dir("sparam", f"{corner}_multipole_1")


def plot_networks(run, corners, rows, out):
    s21_min, s11_max = limit(rows, "s21", "min"), limit(rows, "s11", "max")
    files = []
    fig = figure("S21 and S11 behind the one-pole (dashed) and the multi-pole (solid) networks",
                 f"run {run.name}, bench sparam (sp_plot_p1/p2.txt, the multi-pole's from its runs with "
                 f"multipole = 1); {same_source(run, 'sparam', corners)}; board lines (LTRA). Grey: the band; "
                 "purple: the limits, and 15 dB under each corner's S21 at 2.45 GHz at 2.0 and 2.9 GHz.")
    ax21 = fig.add_axes([0.1, 0.58, 0.87, 0.34])
    ax11 = fig.add_axes([0.1, 0.22, 0.87, 0.34], sharex=ax21)
    for c in corners:
        for d, style in ((run.dir("sparam", c), "--"), (multipole_dir(run, c), "-")):
            f, p = curves.s_params(d, "sp_plot", NETWORK_SPAN)
            files += [d / "sp_plot_p1.txt", d / "sp_plot_p2.txt"]
            keep = f <= NETWORK_SPAN[1] * (1 + sparam.FREQ_TOL)
            s21 = sparam.db20(p["s21"])
            ax21.plot(f[keep] / 1e9, s21[keep], color=COLOURS.get(c), lw=1.0, ls=style,
                      label=c if style == "-" else None)
            ax11.plot(f[keep] / 1e9, sparam.db20(p["s11"])[keep], color=COLOURS.get(c), lw=1.0, ls=style)
            if style == "-":
                tone = sparam.db20(sparam.at_point(f, p["s21"], F_RF, f"S21 in {d}"))
                ax21.plot([x / 1e9 for x in REJECTION_AT], [tone - 15] * 2, marker="_", ms=10, ls="none",
                          color=LIMIT_STYLE["color"])
    for ax in (ax21, ax11):
        band_shade(ax)
        ax.grid(True, lw=0.3)
        ax.tick_params(labelsize=8)
    ax21.plot([F_RF / 1e9], [s21_min], marker="^", ms=7, ls="none", color=LIMIT_STYLE["color"])
    ax11.plot([BAND[0] / 1e9, BAND[1] / 1e9], [s11_max, s11_max], **LIMIT_STYLE)
    ax21.set_ylabel("S21 (dB)", fontsize=8)
    ax21.set_ylim(-40, 20)
    ax11.set_ylabel("S11 (dB)", fontsize=8)
    ax11.set_ylim(-30, 2)
    ax11.set_xlabel("frequency (GHz)", fontsize=8)
    ax11.set_xlim(NETWORK_SPAN[0] / 1e9, NETWORK_SPAN[1] / 1e9)
    plt.setp(ax21.get_xticklabels(), visible=False)
    ax21.legend(fontsize=7, ncol=4, loc="lower right")
    return save(fig, out, "networks.png"), files


def plot_noise(run, corners, rows, out):
    nf_max = limit(rows, "nf", "max")
    files = []
    fig = figure("Noise figure with the board network, 50 ohm source at 290 K",
                 f"run {run.name}, bench noise (noise.txt, net_p1/p2.txt, .temp of run.sp); "
                 f"{same_source(run, 'noise', corners)}; from .noise, with the board lines' noise "
                 "added from their available loss at the corner's temperature. Grey: the band.")
    ax = fig.add_axes([0.1, 0.21, 0.87, 0.70])
    top = nf_max
    for c in corners:
        d = run.dir("noise", c)
        t_board = noise.kelvin(curves.run_temperature(d / "run.sp"))
        f, ftot = curves.noise_figure(d, t_board)
        if f[0] > NOISE_SPAN[0] * (1 + sparam.FREQ_TOL) or f[-1] < NOISE_SPAN[1] * (1 - sparam.FREQ_TOL):
            raise PlotError(f"{d}: the noise sweep [{f[0]:g}, {f[-1]:g}] Hz does not cover "
                            f"[{NOISE_SPAN[0]:g}, {NOISE_SPAN[1]:g}] Hz")
        files += [d / "noise.txt", d / "net_p1.txt", d / "net_p2.txt", d / "run.sp"]
        nf = noise.db10(ftot)
        top = max(top, float(np.max(nf)))
        ax.plot(f / 1e9, nf, color=COLOURS.get(c), lw=1.2, label=c)
    band_shade(ax)
    ax.plot([F_RF / 1e9], [nf_max], marker="v", ms=7, ls="none", color=LIMIT_STYLE["color"])
    ax.annotate(f"NF <= {nf_max:g} dB at {F_RF / 1e9:g} GHz", (F_RF / 1e9, nf_max), xytext=(8, -4),
                textcoords="offset points", fontsize=7, color=LIMIT_STYLE["color"])
    ax.set_ylim(0, 1.1 * top)
    ax.set_xlim(NOISE_SPAN[0] / 1e9, NOISE_SPAN[1] / 1e9)
    ax.set_xlabel("frequency (GHz)", fontsize=8)
    ax.set_ylabel("noise figure (dB)", fontsize=8)
    ax.tick_params(labelsize=8)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, ncol=2, loc="upper left")
    return save(fig, out, "noise_figure.png"), files


def plot_mu(run, corners, rows, out):
    mu_min = limit(rows, "stability", "min")
    files = []
    fig = figure("Edwards-Sinsky stability factor mu of the die alone, 50 ohm ports",
                 f"run {run.name}, bench sparam (sp_wide_p1/p2.txt, die B); "
                 f"{same_source(run, 'sparam', corners)}. mu > {mu_min:g} at every frequency: "
                 "unconditionally stable.")
    ax = fig.add_axes([0.1, 0.21, 0.87, 0.70])
    for c in corners:
        d = run.dir("sparam", c)
        f, m = curves.mu(d, "sp_wide", WIDE)
        files += [d / "sp_wide_p1.txt", d / "sp_wide_p2.txt"]
        ax.plot(f / 1e9, m, color=COLOURS.get(c), lw=1.2, label=c)
    ax.axhline(mu_min, **LIMIT_STYLE)
    ax.set_xscale("log")
    ax.set_xlim(WIDE[0] / 1e9, WIDE[1] / 1e9)
    ax.set_ylim(bottom=mu_min - 0.05)
    ax.set_xlabel("frequency (GHz)", fontsize=8)
    ax.set_ylabel("mu", fontsize=8)
    ax.tick_params(labelsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, ncol=2, loc="upper right")
    return save(fig, out, "stability.png"), files


def plot_detector(run, corners, rows, out):
    step_min = limit(rows, "det_step", "min")
    data = {}
    for c in corners:
        data[c] = curves.read_detector_step(run.dir("model", c) / "detector_step.txt")
    fig = figure("Detector: test-pad step against the input tone's power at 2.45 GHz",
                 f"run {run.name}, bench model (detector_step.txt); {same_source(run, 'model', corners)}. "
                 f"Purple: the row's point, at least {step_min:g} mV at {DETECTOR_PIN_DBM:g} dBm.")
    ax = fig.add_axes([0.1, 0.21, 0.87, 0.70])
    for c in corners:
        cols = data[c]
        ax.plot(cols["pin_dbm"], cols["step_mv"], color=COLOURS.get(c), lw=1.2, marker=".", ms=4,
                label=c)
    ax.plot([DETECTOR_PIN_DBM], [step_min], marker="^", ms=8, ls="none", color=LIMIT_STYLE["color"])
    ax.annotate(f">= {step_min:g} mV at {DETECTOR_PIN_DBM:g} dBm", (DETECTOR_PIN_DBM, step_min),
                xytext=(8, -10), textcoords="offset points", fontsize=7, color=LIMIT_STYLE["color"])
    if all(np.all(data[c]["step_mv"] > 0) for c in corners):
        ax.set_yscale("log")  # a square law spans decades; a step of the wrong sign stays linear
    ax.set_xlabel("input power (dBm)", fontsize=8)
    ax.set_ylabel("step (mV)", fontsize=8)
    ax.tick_params(labelsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="upper left")
    files = [run.dir("model", c) / "detector_step.txt" for c in corners]
    return save(fig, out, "detector.png"), files


def plot_two_tone(run, corners, rows, out):
    data, found = {}, {}
    for c in corners:
        cols = curves.read_two_tone(run.dir("model_twotone", c) / "twotone.txt")
        pins = list(cols["pin_dbm"])
        if any(level not in pins for level in twotone.INTERCEPT_DBM):
            raise PlotError(f"{run.dir('model_twotone', c) / 'twotone.txt'}: no point at "
                            f"{twotone.INTERCEPT_DBM} dBm")
        levels = [(level, {name: cols[f"{name}_dbm"][pins.index(level)]
                           for name in ("tone_low", "tone_high", "im3_low", "im3_high")})
                  for level in twotone.INTERCEPT_DBM]
        data[c], found[c] = cols, twotone.intercept(levels)
    fig = figure("Two tones at 2.44 and 2.46 GHz: output tone and third-order product",
                 f"run {run.name}, bench model_twotone (twotone.txt); {same_source(run, 'model_twotone', corners)}. "
                 "Circles the tones and squares the products of the transistors, the worse side; dashed: the model; "
                 "thin: the lines of slope 1 and 3 "
                 f"through {twotone.INTERCEPT_DBM[0]:g} and {twotone.INTERCEPT_DBM[1]:g} dBm, meeting at the input "
                 "intercept.")
    ax = fig.add_axes([0.1, 0.21, 0.87, 0.70])
    for c in corners:
        cols, side = data[c], found[c]["side"]
        colour = COLOURS.get(c)
        iip3 = found[c]["iip3_dbm"]
        pins = cols["pin_dbm"]
        gain = np.mean([cols[f"tone_{side}_dbm"][list(pins).index(level)] - level
                        for level in twotone.INTERCEPT_DBM])
        ax.plot(pins, cols[f"tone_{side}_dbm"], ls="none", marker="o", ms=3.5, color=colour,
                label=f"{c}: IIP3 {iip3:.1f} dBm")
        ax.plot(pins, cols[f"im3_{side}_dbm"], ls="none", marker="s", ms=3.5, color=colour)
        ax.plot(pins, cols["model_tone_dbm"], ls="--", lw=0.9, color=colour)
        ax.plot(pins, cols["model_im3_dbm"], ls="--", lw=0.9, color=colour)
        span = np.array([pins[0], iip3])
        ax.plot(span, span + gain, lw=0.5, color=colour)
        ax.plot(span, 3 * (span - iip3) + iip3 + gain, lw=0.5, color=colour)
        ax.plot([iip3], [iip3 + gain], marker="x", ms=6, color=colour)
    ax.set_xlabel("power of each tone at port 1 (dBm)", fontsize=8)
    ax.set_ylabel("power into RFOUT's 50 ohm (dBm)", fontsize=8)
    ax.tick_params(labelsize=8)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="upper left")
    files = [run.dir("model_twotone", c) / "twotone.txt" for c in corners]
    return save(fig, out, "two_tone.png"), files


def plot_startup(run, corners, rows, out):
    settle_max = limit(rows, "startup", "max")
    files = []
    per_corner = {}
    for c in corners:
        d = run.dir("startup", c)
        args = curves.startup_post_args(d / "post.log.cmd")
        per_corner[c] = curves.startup(d, args)
        files.append(d / "post.log.cmd")
        files += [d / f"startup_{case.name}.txt" for case in per_corner[c]]
    names = [case.name for case in per_corner[corners[0]]]
    if any([case.name for case in cases] != names for cases in per_corner.values()):
        raise PlotError("the startup bench ran different cases at different corners")
    fig = figure("Start-up: the die's supply current after PD release (pd) and supply ramps",
                 f"run {run.name}, bench startup (startup_CASE.txt; events from post.log.cmd); "
                 f"{same_source(run, 'startup', corners)}. Time from PD release or from VDD at "
                 f"98%. Grey: the "
                 f"{100 * curves.timing.SETTLE_BAND:g}% band; dots: settled; purple: the limit.")
    n = len(names)
    width = 0.86 / n
    span_ns = 1.5 * settle_max
    for k, name in enumerate(names):
        left = 0.09 + k * width
        top = fig.add_axes([left, 0.58, width - 0.035, 0.31])
        bot = fig.add_axes([left, 0.25, width - 0.035, 0.27], sharex=top)
        for c in corners:
            case = per_corner[c][k]
            x = (case.t - case.t_event) * 1e9
            top.plot(x, case.i * 1e3, color=COLOURS.get(c), lw=1.0, label=c)
            bot.plot(x, 100 * (case.i / case.final - 1), color=COLOURS.get(c), lw=1.0)
            y_settle = 100 * (np.interp(case.t_event + case.settle, case.t, case.i) / case.final - 1)
            bot.plot([case.settle * 1e9], [y_settle], marker="o", ms=3, color=COLOURS.get(c))
        band = 100 * curves.timing.SETTLE_BAND
        bot.axhspan(-band, band, color="0.85", lw=0, zorder=0)
        bot.axvline(settle_max, **LIMIT_STYLE)
        bot.set_ylim(-5 * band, 5 * band)
        top.set_xlim(-0.25 * span_ns, span_ns)
        bot.xaxis.set_major_locator(matplotlib.ticker.MaxNLocator(4))
        top.set_title(CASE_TITLES.get(name, name), fontsize=8)
        plt.setp(top.get_xticklabels(), visible=False)
        for ax in (top, bot):
            ax.grid(True, lw=0.3)
            ax.tick_params(labelsize=7)
        bot.set_xlabel("time (ns)", fontsize=7)
        if k == 0:
            top.set_ylabel("i_die (mA)", fontsize=8)
            bot.set_ylabel("from final (%)", fontsize=8)
            top.legend(fontsize=6, loc="lower right")
    return save(fig, out, "startup.png"), files


PLOTS = [("s_params.png", plot_s_params), ("networks.png", plot_networks), ("noise_figure.png", plot_noise),
         ("stability.png", plot_mu),
         ("detector.png", plot_detector), ("two_tone.png", plot_two_tone), ("startup.png", plot_startup)]


def rel(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(Path(path).resolve())


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 tools/plots.py", description=__doc__.split("\n\n")[0])
    p.add_argument("run", nargs="?", default="build/signoff/nipmatchlna", help="the run's folder")
    p.add_argument("--out", default=str(ROOT / "doc" / "img"), help="where the PNGs go")
    args = p.parse_args(argv)
    out = Path(args.out)
    try:
        run = Run(args.run)
        corners, rows = read_limits()
    except (PlotError, MeasError) as e:
        print(f"plots: error: {e}", file=sys.stderr)
        return 2
    out.mkdir(parents=True, exist_ok=True)
    lines = ["# generated by tools/plots.py from a sign-off run's folder; do not edit",
             f"run: {run.name} (files below are in it)", f"corners: {' '.join(corners)}"]
    failed = 0
    for name, make in PLOTS:
        try:
            path, files = make(run, corners, rows, out)
        except (PlotError, MeasError) as e:
            plt.close("all")
            failed += 1
            stale = out / name
            if stale.exists():
                stale.unlink()
            lines.append(f"{name}: NOT MADE: {e}")
            print(f"plots: error: {name} not made: {e}", file=sys.stderr)
            continue
        kb = os.path.getsize(path) / 1024
        print(f"plots: wrote {rel(path)} ({kb:.0f} kB)")
        lines.append(f"{name}: " + " ".join(run.inside(f) for f in files))
    (out / "plots.txt").write_text("\n".join(lines) + "\n")
    print(f"plots: wrote {rel(out / 'plots.txt')}")
    if failed:
        print(f"plots: {failed} of {len(PLOTS)} plots not made", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
