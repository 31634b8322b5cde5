"""Readings of the TEST pad in the modes bench's windows, each held to what its state must show.

The tester reads TEST through its probe (1 Mohm || 10 pF). In each window the state fixes the answer:
  vmon      BIAS: TEST follows VMON, the bias monitor
  zero      DET_ZERO: TEST follows VDET, the detector's output with its gate shunted to VREFD
  rf        DET_RF: TEST follows VDET, and stands at least the specification's 5 mV step above the
            zero reading before it (the tone is on in both)
  isolated  NORMAL (or PD): nothing drives TEST. The probe holds its charge and lets it go with its own
            time constant, so an undriven pad either reads near 0 or decays from the window's start to
            its end as exp(-dt / tau_probe); a driven pad does neither.
Each window whose reading is wrong counts one mode error.
"""
import math

from meas import MeasError
from meas.window import window_mean

FOLLOW_V = 0.010          # a driven reading lies within 10 mV of its source
STEP_MIN_V = 0.005        # the specification's least detector step
NEAR_ZERO_V = 0.020       # an undriven pad at rest
TAU_PROBE = 1e6 * 10.1e-12   # the probe's 1 Mohm with its 10 pF and the pad's ~0.1 pF, s
DECAY_TOL = 0.10          # the measured decay ratio within 0.10 of the probe's own
EDGE_SHARE = 0.05         # the start and end readings of an isolated window: 5% of it each

KINDS = ("vmon", "zero", "rf", "isolated")


def read_windows(path):
    """[(name, kind, t1, t2)] from lines 'name kind from_s to_s'; '#' starts a comment."""
    try:
        text = open(path).read()
    except OSError as e:
        raise MeasError(f"windows file {path}: {e.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) != 4 or words[1] not in KINDS:
            raise MeasError(f"{path}:{number}: expected 'name {'|'.join(KINDS)} from to', got '{line}'")
        try:
            t1, t2 = float(words[2]), float(words[3])
        except ValueError:
            raise MeasError(f"{path}:{number}: a window time is not a number: '{line}'") from None
        if not (math.isfinite(t1) and math.isfinite(t2) and t2 > t1):
            raise MeasError(f"{path}:{number}: window [{words[2]}, {words[3]}] is empty or reversed")
        rows.append((words[0], words[1], t1, t2))
    if not rows:
        raise MeasError(f"windows file {path} holds no window")
    return rows


def judge(t, test, vmon, vdet, windows):
    """[(name, kind, reading_v, ok, why)] for each window, in order."""
    results, zero = [], None
    for name, kind, t1, t2 in windows:
        what = f"window {name}"
        reading = window_mean(t, test, t1, t2, what)
        if kind == "isolated":
            edge = EDGE_SHARE * (t2 - t1)
            start = window_mean(t, test, t1, t1 + edge, what)
            end = window_mean(t, test, t2 - edge, t2, what)
            expected = math.exp(-(t2 - t1 - edge) / TAU_PROBE)
            if abs(end) < NEAR_ZERO_V:
                ok, why = True, f"at rest, {end * 1e3:.2f} mV"
            elif abs(start) >= NEAR_ZERO_V and abs(end / start - expected) <= DECAY_TOL:
                ok, why = True, f"decays with the probe, {end / start:.3f} against {expected:.3f}"
            else:
                ok, why = False, f"driven: {start * 1e3:.1f} mV to {end * 1e3:.1f} mV, probe alone gives x{expected:.3f}"
        else:
            source = window_mean(t, vmon if kind == "vmon" else vdet, t1, t2, what)
            ok = abs(reading - source) <= FOLLOW_V
            why = f"TEST {reading * 1e3:.1f} mV, {'VMON' if kind == 'vmon' else 'VDET'} {source * 1e3:.1f} mV"
            if kind == "zero":
                zero = reading
            if kind == "rf":
                if zero is None:
                    raise MeasError(f"{what}: an rf window needs a zero window before it")
                step = reading - zero
                why += f", step {step * 1e3:.2f} mV over the zero reading"
                ok = ok and step >= STEP_MIN_V
        results.append((name, kind, reading, ok, why))
    return results
