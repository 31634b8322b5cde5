#!/usr/bin/env python3
"""The model bench: the real-number model fed from block simulations, held to the transistors.

signoff runs this once a corner (`command` with `cell`), from the project's root, with the corner's
kit header in $SIGNOFF_HEADER, the blocks' netlists (the drawn ones extracted) in $SIGNOFF_NETLIST and
its run folder in $SIGNOFF_DIR. In one folder a deck under $SIGNOFF_DIR, two ngspice runs at a time
(one thread each, from signoff's start-up file). The model's parameters, from the decks of
benches/model/:

    blocks    the RF pad's admittance, the LNA's Y-parameters (normal and power-down), the detector's
              input admittance (AC), the LNA's two-port noise at its own terminals across five
              source admittances (.noise)
    tone      the LNA's output against its input amplitude, ten 9 ns tone runs (its compression law)
    detector  the detector's step against the tone's amplitude at its input, and the zero's shift in
              DET_ZERO, two 360 ns runs
    supply    the die's supply current and test-pad voltage in NORMAL, BIAS and DET_ZERO
    pdown     the die's supply current under PD with the controller's gate netlist

meas/rnm.py turns them into the model's parameter file (model.params), with the board network's ABCD
from design/match.py and the die top's route estimates; Icarus runs the model
(model/nipmatchlna_rnm.sv) in benches/rtl/tb_model.sv on it. The transistor side, in the same run:

    chain     (benches/model/) the transistor S21 of the whole chain at 2.45 GHz with the board lines,
              once behind each board network (chain, chain_multipole)
    chain_tone  (benches/model/) the whole die's output against the tone's power, through the
              network's Thevenin equivalent, eight 9 ns tone runs: the transistors' input 1 dB point
    noise     the noise bench's own deck and post (signoff/nipmatchlna.toml's bench noise): the
              transistors' noise figure by its definition, the lines' noise added

Printed: the model's figures; s21_transistors_db and s21_error_db = |model - transistors|, and the
same behind the multi-pole network (s21_multipole_db, s21_multipole_transistors_db, s21_multipole_error_db);
ip1db_transistors_dbm and ip1db_error_db; nf_transistors_db and nf_error_db; the controller's share
of the model's power-down current (idd_pd_ctrl_na). Also written: detector_step.txt, the detector's
sweep for the datasheet.

With --detector (the bench model_detector) the transistor side is the detector bench's own deck and
post instead (bench detector), the model's step against it as the detector bench takes it (the zero
with the tone on): det_step_transistors_mv and det_step_error_pct = 100 |model - transistors| /
transistors; the chain's runs are left out. That run is about 100 s at a corner, so it is a bench of
its own, and the model's faults rerun only the shorter one.

With --twotone (the bench model_twotone) the transistor side is the whole die under two tones at 2.44
and 2.46 GHz through the network's Thevenin equivalent, one 60 ns run a level (chain_twotone), and the
equivalent against the lines at 2.42 to 2.48 GHz (chain_thevenin). meas/twotone.py takes the tones and
products of each run and the input intercept from -40 and -30 dBm a tone, as it does from the model's
own two-tone: iip3_transistors_dbm, iip3_dbm and iip3_error_db, each side's slopes, the equivalent's
error at the pad (thevenin_error_FFFFmhz_db, thevenin_phase_spread_deg), and twotone.txt, every level
of both, for the datasheet.

Any failed simulation, missing file or figure ends the bench with exit status 2.
"""
import argparse
import concurrent.futures
import math
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import MeasError, rnm, twotone  # noqa: E402
from meas.post import two_port_files  # noqa: E402
from meas.sparam import db20, two_port  # noqa: E402
from meas.waves import read_wrdata  # noqa: E402

MODEL_DECKS = ("detector", "tone", "pdown", "supply", "blocks")      # the longest first
CHAIN_DECKS = ("chain_tone", "chain", "chain_multipole")
NETWORK = {"chain": 0, "chain_multipole": 1}                # the chain deck's board network
CONFIG = ROOT / "signoff" / "nipmatchlna.toml"
RUN_TIMEOUT = 600                                            # s, one ngspice run
F_RF = rnm.F_RF
Z0 = 50.0
TONE_WINDOW = 7 / F_RF      # s, the tone fit's window at the end of each tone run: 7 periods, ~2.9 ns
DET_READ = 24 / F_RF       # s, the detector's reading window: whole periods of the tone, ~10 ns
STATE_WINDOWS = {"normal": (50e-9, 100e-9), "bias": (50e-9, 100e-9), "detzero": (50e-9, 100e-9)}
PDOWN_WINDOW = (2e-6, 3e-6)  # s, as the pdown bench reads it
NOISE_RUNS = 5              # source admittances of blocks.cir's noise fixture
F_LOW, F_HIGH = 2.44e9, 2.46e9
TWO_TONE_DBM = (-50, -40, -30, -20, -15, -10)    # a tone, available at port 1; as tb_model.sv runs them
TWO_TONE_SETTLE = 10e-9     # s, before the beat period that the FFT takes
MODEL_FIGURES = ("s21_db", "nf_db", "ip1db_dbm", "net_loss_db", "die_nf_db", "gain_small_db",
                 "compression_at_ip1db_db", "idd_ma", "vmon_v", "det_zero_v", "idd_det_ma", "det_step_mv",
                 "idd_pd_ua", "pd_gain_db")


class BenchError(Exception):
    pass


def note(text):
    print(f"model: {text}", file=sys.stderr)


def env(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"${name} is not set: this bench runs under signoff")
    return value


def deck_text(name, header, netlist, caps):
    """A deck of benches/model/ with the corner's header, the blocks and the route estimates (and any
    other parameter in caps)."""
    text = (ROOT / "benches" / "model" / f"{name}.cir").read_text()
    title, body = text.split("\n", 1)
    params = " ".join(f"{key}={value:.6g}" for key, value in caps.items())
    return "\n".join([title, f".include {header}", f".include {netlist}", f".param {params}",
                      body.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", env("PDK_ROOT"))])


BAD_LOG = re.compile(r"(?im)^\s*error|simulation interrupted|timestep too small|transient op|"
                     r"singular matrix|no such vector|can't find|unknown subckt")


def bench_entry(name):
    """A [[bench]] of the sign-off configuration, by name: its deck and post, as signoff runs them."""
    try:
        config = tomllib.loads(CONFIG.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{CONFIG}: {error}") from None
    found = [b for b in config.get("bench", []) if b.get("name") == name]
    if len(found) != 1 or "deck" not in found[0] or "post" not in found[0]:
        raise BenchError(f"{CONFIG}: no single bench {name} with a deck and a post")
    return found[0]["deck"], found[0]["post"]


INCLUDE = re.compile(r"(?im)^(\.include\s+)(\S+)\s*$")


def bench_deck_text(deck, header, netlist):
    """Another bench's deck as signoff would run it: the corner's header and the blocks first, its own
    includes (paths from the project's root) made absolute."""
    path = ROOT / deck
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    title, body = path.read_text().split("\n", 1)

    def absolute(m):
        target = ROOT / m.group(2)
        if not target.is_file():
            raise BenchError(f"{deck}: its include {m.group(2)} is not a file of the project")
        return f"{m.group(1)}{target}"
    return "\n".join([title, f".include {header}", f".include {netlist}", INCLUDE.sub(absolute, body)])


def run_deck(name, folder, header, netlist, caps, bench=None, source=None):
    """One deck in folder/name: benches/model/SOURCE.cir (source defaults to name), or (bench given)
    another bench's deck."""
    sub = folder / name
    sub.mkdir(parents=True, exist_ok=True)
    deck = sub / f"{name}.cir"
    deck.write_text(bench_deck_text(bench, header, netlist) if bench
                    else deck_text(source or name, header, netlist, caps))
    start = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=sub, capture_output=True, text=True,
                              timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice on {name} ran over {RUN_TIMEOUT} s") from None
    log = done.stdout + done.stderr
    (sub / f"{name}.log").write_text(log)
    bad = BAD_LOG.search(log)
    if done.returncode != 0 or bad:
        why = f"exit status {done.returncode}" if done.returncode else f"'{bad.group(0).strip()}' in its log"
        raise BenchError(f"ngspice failed on {name} ({why}); see {sub / (name + '.log')}")
    note(f"{name}: {time.monotonic() - start:.1f} s")
    return sub


def printed_figures(text, what, strict):
    """The `name = number` lines of a program's output: {name: value}. A value that is not a finite
    number fails; with strict, so does any other line."""
    figures = {}
    for line in text.splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not m:
            if strict:
                raise BenchError(f"{what} printed '{line}', not 'name = number'")
            continue
        try:
            value = float(m.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"{what} printed {m.group(1)} = {m.group(2)}")
        figures[m.group(1)] = value
    return figures


def run_post(post, sub):
    """A bench's post on its run folder, as signoff runs it: its figures {name: value}."""
    done = subprocess.run(shlex.split(post), cwd=ROOT, capture_output=True, text=True, timeout=RUN_TIMEOUT,
                          env={**os.environ, "SIGNOFF_DIR": str(sub)})
    (sub / "post.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"'{post}' failed (exit status {done.returncode}): {done.stderr.strip()}")
    return printed_figures(done.stdout, f"'{post}'", strict=True)


def bench_figure(figures, name, post):
    value = figures.get(name)
    if value is None or not math.isfinite(value):
        raise BenchError(f"'{post}' printed no finite {name}")
    return value


def tone_files(folder):
    files = sorted(folder.glob("tone_*.txt"), key=lambda p: int(re.search(r"(\d+)", p.stem).group(1)))
    if len(files) < 3:
        raise MeasError(f"{folder}: {len(files)} tone runs, 3 needed")
    return files


def parameters(folder, caps, temp_c):
    """The model's parameters (ordered as the model lists them) and the detector's sweep."""
    blocks, tone, det, supply, pdown = (folder / n for n in ("blocks", "tone", "detector", "supply", "pdown"))
    a, b, c, d = rnm.network(ROOT / "board" / "match_values.inc")
    y_pad = rnm.admittance(blocks / "pad.txt")
    y_det = rnm.admittance(blocks / "detin.txt")
    y = rnm.y_matrix(blocks / "lna_p1.txt", blocks / "lna_p2.txt")
    ypd = rnm.y_matrix(blocks / "lnapd_p1.txt", blocks / "lnapd_p2.txt")
    noise = rnm.noise_parameters(rnm.noise_runs(blocks, NOISE_RUNS))
    note(f"LNA noise parameters: NF_min {10 * math.log10(noise['fmin']):.3f} dB, R_n {noise['rn_ohm']:.2f} ohm, "
         f"Y_opt {1e3 * noise['gopt_s']:.3f} {1e3 * noise['bopt_s']:+.3f}j mS")
    comp = rnm.compression([rnm.tone_amplitudes(p, TONE_WINDOW) for p in tone_files(tone)])
    note(f"LNA small-signal gain into its load {20 * math.log10(comp['gain']):.3f} dB (tone), 1 dB at "
         f"{comp['a1db'] * 1e3:.2f} mV at IN, knee q {comp['q']:.3f} (worst misfit {comp['fit_err_db']:.3f} dB)")
    w = read_wrdata(det / "det_sweep.txt", scale="time", need=("v(vdet)", "v(amp)"))
    _, steps = rnm.detector_steps(w.scale, w["v(vdet)"], w["v(amp)"], read=DET_READ)
    u_t = rnm.thermal_voltage(temp_c)
    scale, gain, worst = rnm.fit_detector_law(steps, u_t)
    note(f"detector law: scale {scale:.4f}, gain {gain:.4f}, worst misfit {100 * worst:.1f}% over "
         f"{len(steps)} amplitudes")
    if worst > 0.1:
        raise MeasError(f"the detector law misses a point of its sweep by {100 * worst:.1f}% (10% allowed)")
    w = read_wrdata(det / "zero_sweep.txt", scale="time", need=("v(vdet)", "v(amp)"))
    _, shifts = rnm.detector_steps(w.scale, w["v(vdet)"], w["v(amp)"], read=DET_READ)
    zero_gain, worst = rnm.fit_zero_law(shifts, u_t, scale)
    note(f"zero law in DET_ZERO: gain {zero_gain:.4f}, worst misfit {100 * worst:.1f}%")
    if worst > 0.1:
        raise MeasError(f"the zero law misses a point of its sweep by {100 * worst:.1f}% (10% allowed)")
    states = {s: rnm.state_reading(supply / f"supply_{s}.txt", *STATE_WINDOWS[s]) for s in STATE_WINDOWS}
    i_pd, i_ctrl = rnm.pdown_reading(pdown / "pdown.txt", *PDOWN_WINDOW)
    note(f"power-down current {i_pd * 1e6:.5g} uA, the controller's {i_ctrl * 1e9:.5g} nA")
    det_on = states["detzero"][0] - states["normal"][0]
    if not det_on > 0:
        raise MeasError(f"the die draws no more with the detector on ({det_on * 1e6:.4g} uA)")
    values = {"temp_c": temp_c,
              "net_a_re": a.real, "net_a_im": a.imag, "net_b_re_ohm": b.real, "net_b_im_ohm": b.imag,
              "net_c_re_ms": 1e3 * c.real, "net_c_im_ms": 1e3 * c.imag, "net_d_re": d.real, "net_d_im": d.imag,
              "pad_g_ms": 1e3 * y_pad.real, "pad_b_ms": 1e3 * y_pad.imag,
              "cw_rfin_ff": 1e15 * caps["cw_rfin"], "cw_rfout_ff": 1e15 * caps["cw_rfout"]}
    for stem, m in (("lna", y), ("lnapd", ypd)):
        for (i, j) in ((0, 0), (0, 1), (1, 0), (1, 1)):
            values[f"{stem}_y{i + 1}{j + 1}_re_ms"] = 1e3 * m[i, j].real
            values[f"{stem}_y{i + 1}{j + 1}_im_ms"] = 1e3 * m[i, j].imag
    values.update({"det_g_ms": 1e3 * y_det.real, "det_b_ms": 1e3 * y_det.imag,
                   "lna_a1db_mv": 1e3 * comp["a1db"], "lna_knee_q": comp["q"],
                   "lna_fmin": noise["fmin"], "lna_rn_ohm": noise["rn_ohm"],
                   "lna_gopt_ms": 1e3 * noise["gopt_s"], "lna_bopt_ms": 1e3 * noise["bopt_s"],
                   "det_law_scale": scale, "det_law_gain": gain, "det_zero_gain": zero_gain,
                   "det_zero_v": states["detzero"][1], "vmon_v": states["bias"][1],
                   "idd_normal_ua": 1e6 * states["normal"][0], "det_on_ua": 1e6 * det_on,
                   "idd_pd_ua": 1e6 * i_pd})
    return values, steps, i_ctrl


def transistor_s21(folder, name="chain"):
    f, s = two_port_files(str(folder / name), "chain", (F_RF, F_RF), min_points=1)
    return complex(two_port(s)["s21"][0])


def transistor_ip1db(folder):
    """The chain's input 1 dB point (dBm) from the chain_tone runs: the generator's EMF V_s at -1 dB,
    an available power V_s^2 / (8 Z0)."""
    sweep = rnm.one_db_point([rnm.tone_amplitudes(p, TONE_WINDOW) for p in tone_files(folder / "chain_tone")])
    return 10 * math.log10(sweep["a1db"] ** 2 / (8 * Z0)) + 30


def detector_table(steps, s21, corner):
    """detector_step.txt: amplitude at RFOUT, step, and the available power at port 1 that gives that
    amplitude by the transistor chain's small-signal S21: P = (2 A / |S21|)^2 / (8 Z0)."""
    lines = [f"# detector step at the test pad against the tone's amplitude at RFOUT, corner {corner} "
             "(transistors, drawn blocks extracted; the step read at VDET, which the test mux passes to TEST); "
             f"pin_dbm: the available power at port 1 that gives this amplitude at RFOUT by the transistor "
             f"chain's small-signal S21 of this run ({db20(s21):.3f} dB), no compression",
             "# amplitude_mv step_mv pin_dbm"]
    for amp, step in steps:
        v_s = 2 * amp / abs(s21)
        lines.append(f"{1e3 * amp:.4f} {1e3 * step:.5f} {10 * math.log10(v_s ** 2 / (8 * Z0)) + 30:.3f}")
    return "\n".join(lines) + "\n"


def transistor_two_tone(folder):
    """{level: {line: dBm}} of the chain_twotone runs, RFOUT's 50 ohm."""
    levels = {}
    for level in TWO_TONE_DBM:
        w = read_wrdata(folder / f"twotone_m{-level}" / "twotone.txt", scale="time", need=("v(out)",))
        amps = twotone.settled_lines(w.scale, w["v(out)"], F_LOW, F_HIGH, TWO_TONE_SETTLE, TWO_TONE_SETTLE / 2)
        levels[level] = {name: float(twotone.dbm(a)) for name, a in amps.items()}
    return levels


def model_two_tone(figures):
    """{level: {line: dBm}} of the model's two-tone, whose sides are equal."""
    levels = {}
    for level in TWO_TONE_DBM:
        tone, im3 = (figures.get(f"two_tone_m{-level}_{kind}_dbm") for kind in ("tone", "im3"))
        if tone is None or im3 is None:
            raise BenchError(f"the model printed no two-tone at {level} dBm")
        levels[level] = {"tone_low": tone, "tone_high": tone, "im3_low": im3, "im3_high": im3}
    return levels


def thevenin_error(folder):
    """The equivalent's pad voltage over the lines' at each frequency of thevenin.txt: {MHz: dB}, and
    the largest turn of its phase from that at 2.45 GHz (degrees)."""
    w = read_wrdata(folder / "thevenin.txt", scale="frequency", need=("lines", "equivalent"), min_points=4)
    centre = read_wrdata(folder / "thevenin_centre.txt", scale="frequency", need=("lines", "equivalent"),
                         min_points=1)
    ratio = w["equivalent"] / w["lines"]
    turn = np.degrees(np.angle(ratio / (centre["equivalent"][0] / centre["lines"][0])))
    return {round(f / 1e6): float(20 * np.log10(abs(r))) for f, r in zip(w.scale, ratio)}, \
        float(np.max(np.abs(turn)))


def two_tone_table(transistors, model, corner):
    lines = [f"# two-tone at corner {corner}, tones at 2.44 and 2.46 GHz, each of pin_dbm available at port 1; "
             "each output tone and third-order product into RFOUT's 50 ohm, dBm: the whole die through the "
             "network's Thevenin equivalent (transistors, drawn blocks extracted) and the real-number model",
             "# pin_dbm tone_low_dbm tone_high_dbm im3_low_dbm im3_high_dbm model_tone_dbm model_im3_dbm"]
    for level in TWO_TONE_DBM:
        t, m = transistors[level], model[level]
        lines.append(f"{level} {t['tone_low']:.4f} {t['tone_high']:.4f} {t['im3_low']:.4f} {t['im3_high']:.4f} "
                     f"{m['tone_low']:.4f} {m['im3_low']:.4f}")
    return "\n".join(lines) + "\n"


def run_model(folder, params, log="tb_model.log"):
    vvp = folder / "tb_model.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp), str(ROOT / "model" / "nipmatchlna_rnm.sv"),
                            str(ROOT / "benches" / "rtl" / "tb_model.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on the model:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(vvp), f"+params={params}"], capture_output=True, text=True,
                         timeout=60)
    (folder / log).write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the model run failed (vvp exit status {run.returncode}):\n{run.stdout}{run.stderr}")
    figures = printed_figures(run.stdout, "the model", strict=False)
    missing = [name for name in MODEL_FIGURES if name not in figures]
    if missing:
        raise BenchError(f"the model printed no {', '.join(missing)}:\n{run.stdout}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--detector", action="store_true",
                      help="hold the model's detector step to the detector bench's, in place of the chain")
    mode.add_argument("--twotone", action="store_true",
                      help="hold the model's input intercept to the whole die's two-tone, in place of the chain")
    args = parser.parse_args(argv)
    try:
        folder = Path(env("SIGNOFF_DIR"))
        header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
        corner = env("SIGNOFF_CORNER")
        env("SPICE_USERINIT_DIR")        # signoff's start-up file: the kit's OSDI models, one thread
        try:
            temp_c = float(env("SIGNOFF_TEMP"))
        except ValueError:
            raise BenchError(f"$SIGNOFF_TEMP '{os.environ['SIGNOFF_TEMP']}' is not a number") from None
        found = rnm.route_caps(ROOT / "ip" / "nipmatchlna.cir", ("Cwrfin", "Cwrfout", "Cwvdet"))
        caps = {"cw_rfin": found["Cwrfin"], "cw_rfout": found["Cwrfout"], "cw_vdet": found["Cwvdet"]}

        # the transistor side: another bench's deck and post, the two-tone's runs, or the chain's decks
        # (the longest first)
        decks = [(name, caps, None) for name in MODEL_DECKS]
        other = None
        if args.twotone:
            decks = [(f"twotone_m{-level}", {**caps, "pin_dbm": level}, "chain_twotone") for level in TWO_TONE_DBM] \
                + decks + [("chain_thevenin", caps, None)]
        else:
            other = bench_entry("detector" if args.detector else "noise")
            other_name = "bench_detector" if args.detector else "bench_noise"
            if not args.detector:
                decks[1:1] = [(name, {**caps, "network": NETWORK[name]} if name in NETWORK else caps,
                               "chain" if name in NETWORK else None) for name in CHAIN_DECKS]
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(run_deck, other_name, folder, header, netlist, caps, other[0])] if other else []
            jobs += [pool.submit(run_deck, name, folder, header, netlist, deck_caps, source=source)
                     for name, deck_caps, source in decks]
            for job in jobs:
                job.result()
        measured = run_post(other[1], folder / other_name) if other else None
        values, steps, i_ctrl = parameters(folder, caps, temp_c)
        params = folder / "model.params"
        params.write_text(rnm.params_text(values, [
            f"nipmatchlna_rnm parameters at corner {corner}, written by benches/model.py from block",
            "simulations at this corner (drawn blocks extracted): see the model's header for each name"]))
        figures = run_model(folder, params)
        out = {name: figures[name] for name in MODEL_FIGURES}
        out["idd_pd_ctrl_na"] = 1e9 * i_ctrl
        if args.twotone:
            transistors = transistor_two_tone(folder)
            model = model_two_tone(figures)
            (folder / "twotone.txt").write_text(two_tone_table(transistors, model, corner))
            measured = twotone.intercept([(level, transistors[level]) for level in twotone.INTERCEPT_DBM])
            own = twotone.intercept([(level, model[level]) for level in twotone.INTERCEPT_DBM])
            out["iip3_transistors_dbm"] = measured["iip3_dbm"]
            out["tone_slope_transistors"] = measured["tone_slope"]
            out["im3_slope_transistors"] = measured["im3_slope"]
            out["iip3_dbm"] = own["iip3_dbm"]
            out["tone_slope"] = own["tone_slope"]
            out["im3_slope"] = own["im3_slope"]
            out["iip3_error_db"] = abs(own["iip3_dbm"] - measured["iip3_dbm"])
            note(f"two-tone, transistors: lower side {measured['sides']['low']['iip3_dbm']:.3f} dBm, upper side "
                 f"{measured['sides']['high']['iip3_dbm']:.3f} dBm")
            errors, turn = thevenin_error(folder / "chain_thevenin")
            for mhz, error in errors.items():
                out[f"thevenin_error_{mhz}mhz_db"] = error
            out["thevenin_phase_spread_deg"] = turn
        elif args.detector:
            step = bench_figure(measured, "step_mv", other[1])
            if not step > 0:
                raise BenchError(f"the detector bench's step is not positive ({step:g} mV)")
            out["det_step_transistors_mv"] = step
            out["det_step_error_pct"] = 100 * abs(figures["det_step_mv"] - step) / step
        else:
            s21 = transistor_s21(folder)
            ip1db_transistors = transistor_ip1db(folder)
            nf = bench_figure(measured, "nf_db", other[1])
            (folder / "detector_step.txt").write_text(detector_table(steps, s21, corner))
            out["s21_transistors_db"] = db20(s21)
            out["s21_error_db"] = abs(figures["s21_db"] - db20(s21))
            out["ip1db_transistors_dbm"] = ip1db_transistors
            out["ip1db_error_db"] = abs(figures["ip1db_dbm"] - ip1db_transistors)
            out["nf_transistors_db"] = nf
            out["nf_error_db"] = abs(figures["nf_db"] - nf)

            # the same model and blocks behind the multi-pole network
            a, b, c, d = rnm.multipole_network(ROOT / "board" / "multipole_values.inc")
            values.update({"net_a_re": a.real, "net_a_im": a.imag, "net_b_re_ohm": b.real, "net_b_im_ohm": b.imag,
                           "net_c_re_ms": 1e3 * c.real, "net_c_im_ms": 1e3 * c.imag, "net_d_re": d.real,
                           "net_d_im": d.imag})
            params = folder / "model_multipole.params"
            params.write_text(rnm.params_text(values, [
                f"nipmatchlna_rnm parameters at corner {corner} behind the multi-pole network, written by",
                "benches/model.py from block simulations at this corner: see the model's header for each name"]))
            multipole = run_model(folder, params, "tb_model_multipole.log")
            s21 = transistor_s21(folder, "chain_multipole")
            out["s21_multipole_db"] = multipole["s21_db"]
            out["s21_multipole_transistors_db"] = db20(s21)
            out["s21_multipole_error_db"] = abs(multipole["s21_db"] - db20(s21))
    except (BenchError, MeasError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 2
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
