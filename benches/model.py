#!/usr/bin/env python3
"""The model bench: the real-number model fed from block simulations, held to the transistors.

signoff runs this once a corner (`command` with `cell`), from the project's root, with the corner's
kit header in $SIGNOFF_HEADER, the blocks' netlists (the drawn ones extracted) in $SIGNOFF_NETLIST and
its run folder in $SIGNOFF_DIR. In one folder a deck under $SIGNOFF_DIR, two ngspice runs at a time
(one thread each, from signoff's start-up file):

    blocks    the RF pad's admittance, the LNA's Y-parameters (normal and power-down), the detector's
              input admittance, the LNA's output noise from the network's source impedance (AC)
    tone      the LNA's output against its input amplitude, ten 9 ns tone runs (compression)
    detector  the detector's step against the tone's amplitude at its input, one 280 ns run
    supply    the die's supply current and test-pad voltage in NORMAL, BIAS, DET_ZERO and PD
    chain     the transistor S21 of the whole chain at 2.45 GHz with the board lines
    chain_tone  the whole die's output against the tone's power, through the network's Thevenin
              equivalent, eight 9 ns tone runs: the transistors' input 1 dB point

meas/rnm.py turns the first four into the model's parameter file (model.params), with the board
network's ABCD from design/match.py and the die top's route estimates; Icarus runs the model
(model/nipmatchlna_rnm.sv) in benches/rtl/tb_model.sv on it. Printed: the model's figures, the
transistor S21 (s21_transistors_db), s21_error_db = |model - transistors|, and the transistors' input
1 dB point beside the model's (ip1db_transistors_dbm). Also written:
detector_step.txt, the detector's sweep for the datasheet. Any failed simulation, missing file or
figure ends the bench with exit status 2.
"""
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import MeasError, rnm  # noqa: E402
from meas.post import two_port_files  # noqa: E402
from meas.sparam import db20, two_port  # noqa: E402
from meas.waves import read_wrdata  # noqa: E402

DECKS = ("chain_tone", "detector", "tone", "blocks", "supply", "chain")   # the longest first
RUN_TIMEOUT = 600                                            # s, one ngspice run
F_RF = rnm.F_RF
Z0 = 50.0
TONE_WINDOW = 7 / F_RF      # s, the tone fit's window at the end of each tone run: 7 periods, ~2.9 ns
DET_READ = 24 / F_RF       # s, the detector's reading window: whole periods of the tone, ~10 ns
STATE_WINDOWS = {"normal": (50e-9, 100e-9), "bias": (50e-9, 100e-9), "detzero": (50e-9, 100e-9),
                 "pdown": (2e-6, 3e-6)}
MODEL_FIGURES = ("s21_db", "nf_db", "ip1db_dbm", "gain_small_db", "compression_at_ip1db_db", "idd_ma",
                 "vmon_v", "det_zero_v", "idd_det_ma", "det_step_mv", "idd_pd_ua", "pd_gain_db")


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
    """A deck of benches/model/ with the corner's header, the blocks and the route estimates."""
    text = (ROOT / "benches" / "model" / f"{name}.cir").read_text()
    title, body = text.split("\n", 1)
    params = " ".join(f"{key}={value:.6g}" for key, value in caps.items())
    return "\n".join([title, f".include {header}", f".include {netlist}", f".param {params}",
                      body.replace("$ROOT", str(ROOT))])


BAD_LOG = re.compile(r"(?im)^\s*error|simulation interrupted|timestep too small|transient op|"
                     r"singular matrix|no such vector|can't find|unknown subckt")


def run_deck(name, folder, header, netlist, caps):
    sub = folder / name
    sub.mkdir(parents=True, exist_ok=True)
    deck = sub / f"{name}.cir"
    deck.write_text(deck_text(name, header, netlist, caps))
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


def tone_files(folder):
    files = sorted(folder.glob("tone_*.txt"), key=lambda p: int(re.search(r"(\d+)", p.stem).group(1)))
    if len(files) < 3:
        raise MeasError(f"{folder}: {len(files)} tone runs, 3 needed")
    return files


def parameters(folder, caps, temp_c):
    """The model's parameters (ordered as the model lists them) and the detector's sweep."""
    blocks, tone, det, supply = (folder / n for n in ("blocks", "tone", "detector", "supply"))
    a, b, c, d = rnm.network(ROOT / "board" / "match_values.inc")
    y_pad = rnm.admittance(blocks / "pad.txt")
    y_det = rnm.admittance(blocks / "detin.txt")
    y = rnm.y_matrix(blocks / "lna_p1.txt", blocks / "lna_p2.txt")
    ypd = rnm.y_matrix(blocks / "lnapd_p1.txt", blocks / "lnapd_p2.txt")
    noise = rnm.noise_density(blocks / "noise.txt")
    comp = rnm.compression([rnm.tone_amplitudes(p, TONE_WINDOW) for p in tone_files(tone)])
    note(f"LNA small-signal gain into its load {20 * math.log10(comp['gain']):.3f} dB (tone), 1 dB at "
         f"{comp['a1db'] * 1e3:.2f} mV at IN, Rapp p {comp['p']:.3f} (worst misfit {comp['fit_err_db']:.3f} dB)")
    w = read_wrdata(det / "det_sweep.txt", scale="time", need=("v(vdet)", "v(amp)"))
    _, steps = rnm.detector_steps(w.scale, w["v(vdet)"], w["v(amp)"], read=DET_READ)
    u_t = rnm.thermal_voltage(temp_c)
    scale, gain, worst = rnm.fit_detector_law(steps, u_t)
    note(f"detector law: scale {scale:.4f}, gain {gain:.4f}, worst misfit {100 * worst:.1f}% over "
         f"{len(steps)} amplitudes")
    if worst > 0.1:
        raise MeasError(f"the detector law misses a point of its sweep by {100 * worst:.1f}% (10% allowed)")
    states = {s: rnm.state_reading(supply / f"supply_{s}.txt", *STATE_WINDOWS[s]) for s in STATE_WINDOWS}
    i_pd_early = rnm.state_reading(supply / "supply_pdown.txt", 1e-6, 2e-6)[0]
    note(f"power-down current {states['pdown'][0] * 1e6:.5g} uA over 2-3 us, {i_pd_early * 1e6:.5g} uA over 1-2 us")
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
                   "lna_a1db_mv": 1e3 * comp["a1db"], "lna_rapp_p": comp["p"], "lna_noise_nv": 1e9 * noise,
                   "det_law_scale": scale, "det_law_gain": gain,
                   "det_zero_v": states["detzero"][1], "vmon_v": states["bias"][1],
                   "idd_normal_ua": 1e6 * states["normal"][0], "det_on_ua": 1e6 * det_on,
                   "idd_pd_ua": 1e6 * states["pdown"][0]})
    return values, steps


def transistor_s21(folder):
    f, s = two_port_files(str(folder / "chain"), "chain", (F_RF, F_RF), min_points=1)
    return complex(two_port(s)["s21"][0])


def transistor_ip1db(folder):
    """The chain's input 1 dB point (dBm) from the chain_tone runs: the generator's EMF V_s at -1 dB,
    an available power V_s^2 / (8 Z0)."""
    comp = rnm.compression([rnm.tone_amplitudes(p, TONE_WINDOW) for p in tone_files(folder / "chain_tone")])
    return 10 * math.log10(comp["a1db"] ** 2 / (8 * Z0)) + 30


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


def run_model(folder, params):
    vvp = folder / "tb_model.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp), str(ROOT / "model" / "nipmatchlna_rnm.sv"),
                            str(ROOT / "benches" / "rtl" / "tb_model.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on the model:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(vvp), f"+params={params}"], capture_output=True, text=True,
                         timeout=60)
    (folder / "tb_model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the model run failed (vvp exit status {run.returncode}):\n{run.stdout}{run.stderr}")
    figures = {}
    for line in run.stdout.splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if m:
            value = float(m.group(2))
            if not math.isfinite(value):
                raise BenchError(f"the model printed {m.group(1)} = {m.group(2)}")
            figures[m.group(1)] = value
    missing = [name for name in MODEL_FIGURES if name not in figures]
    if missing:
        raise BenchError(f"the model printed no {', '.join(missing)}:\n{run.stdout}")
    return figures


def main():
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
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(run_deck, name, folder, header, netlist, caps) for name in DECKS]
            for job in jobs:
                job.result()
        values, steps = parameters(folder, caps, temp_c)
        s21 = transistor_s21(folder)
        ip1db_transistors = transistor_ip1db(folder)
        (folder / "detector_step.txt").write_text(detector_table(steps, s21, corner))
        params = folder / "model.params"
        params.write_text(rnm.params_text(values, [
            f"nipmatchlna_rnm parameters at corner {corner}, written by benches/model.py from block",
            "simulations at this corner (drawn blocks extracted): see the model's header for each name"]))
        figures = run_model(folder, params)
    except (BenchError, MeasError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 2
    for name in MODEL_FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    print(f"s21_transistors_db = {db20(s21):.6g}")
    print(f"s21_error_db = {abs(figures['s21_db'] - db20(s21)):.6g}")
    print(f"ip1db_transistors_dbm = {ip1db_transistors:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
