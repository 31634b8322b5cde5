"""Two-tone intermodulation: the tones and their third-order products, and the input intercept."""
import numpy as np

from meas import MeasError
from meas.window import clip

# 5 ps at 2.48 GHz; at 10 ps Gear's damping took 0.05 dB off the die's tones
MAX_STEP_PER_PERIOD = 1 / 80
GRID_PER_PERIOD = 400
BIN_TOL = 1e-6
TONE_BALANCE_DB = 6.0
SETTLE_TOL = 0.01
MIN_APART_DB = 10.0
INTERCEPT_DBM = (-40.0, -30.0)      # a tone, the levels the benches take the intercept from
TONE_SLOPE = (0.9, 1.1)
IM3_SLOPE = (2.7, 3.3)


def dbm(amplitude, r_ohm=50.0):
    """Power of a sine of this peak amplitude into r_ohm, in dBm."""
    a = np.asarray(amplitude, float)
    if np.any(a <= 0) or not np.all(np.isfinite(a)):
        raise MeasError(f"an amplitude of {a} V has no power in dBm")
    return 10 * np.log10(a ** 2 / (2 * r_ohm)) + 30


def line_frequencies(f_low, f_high):
    """The two tones and the products 2 f_low - f_high and 2 f_high - f_low."""
    if not 0 < f_low < f_high:
        raise MeasError(f"tones at {f_low:g} and {f_high:g} Hz: the lower one must come first")
    return {"tone_low": f_low, "tone_high": f_high,
            "im3_low": 2 * f_low - f_high, "im3_high": 2 * f_high - f_low}


def lines(t, y, f_low, f_high, t1, beats=1):
    """Amplitudes of the two tones and both third-order products over whole beat periods from t1,
    by an FFT with a rectangular window on a uniform grid resampled from the record."""
    freqs = line_frequencies(f_low, f_high)
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    span = beats / (f_high - f_low)
    tw, yw = clip(t, y, t1, t1 + span, "two-tone window")

    # the simulator's own steps must resolve the highest line
    period = 1 / max(freqs.values())
    step = float(np.max(np.diff(tw)))
    if step > MAX_STEP_PER_PERIOD * period * (1 + 1e-6):
        raise MeasError(f"time step {step:g} s is coarser than 1/{round(1 / MAX_STEP_PER_PERIOD)} of "
                        f"the highest line's period {period:g} s")

    points = int(np.ceil(span / period * GRID_PER_PERIOD))
    grid = t1 + np.arange(points) * (span / points)
    spectrum = np.fft.rfft(np.interp(grid, tw, yw)) * 2 / points
    out = {}
    for name, f in freqs.items():
        k = f * span
        if abs(k - round(k)) > BIN_TOL * k:
            raise MeasError(f"{f:g} Hz is not a whole number of cycles in {beats} beat periods")
        out[name] = float(abs(spectrum[int(round(k))]))

    # a tone the record lacks
    low, high = out["tone_low"], out["tone_high"]
    if not min(low, high) > 10 ** (-TONE_BALANCE_DB / 20) * max(low, high):
        missing = "tone_low" if low < high else "tone_high"
        raise MeasError(f"the tone at {freqs[missing]:g} Hz is missing ({min(low, high):.3g} V against "
                        f"{max(low, high):.3g} V)")
    return out


def settled_lines(t, y, f_low, f_high, t1, lead, beats=1):
    """The lines from t1, once both tones over the beat periods from t1 - lead hold those amplitudes
    within SETTLE_TOL: whole beat periods see the same envelope, so only a drift tells them apart."""
    late = lines(t, y, f_low, f_high, t1, beats)
    early = lines(t, y, f_low, f_high, t1 - lead, beats)
    for name, f in (("tone_low", f_low), ("tone_high", f_high)):
        if abs(late[name] - early[name]) > SETTLE_TOL * late[name]:
            raise MeasError(f"the tone at {f:g} Hz moves from {early[name]:.6g} to {late[name]:.6g} V between "
                            f"windows {lead:g} s apart: not settled")
    return late


def intercept(levels):
    """The input third-order intercept from two levels [(pin_dbm, powers)], powers in dBm by line name.
    Lines of slope 1 and 3 through both levels meet at pin + (tone - im3) / 2, averaged over the two;
    each side of the pair gets its own, and the lower is returned with that side's slopes."""
    if len(levels) != 2:
        raise MeasError(f"the intercept takes two levels, got {len(levels)}")
    (p1, low), (p2, high) = sorted(levels, key=lambda level: level[0])
    if p2 - p1 < MIN_APART_DB:
        raise MeasError(f"levels {p1:g} and {p2:g} dBm lie less than {MIN_APART_DB:g} dB apart")

    sides = {}
    for side in ("low", "high"):
        tone, im3 = f"tone_{side}", f"im3_{side}"
        tone_slope = (high[tone] - low[tone]) / (p2 - p1)
        im3_slope = (high[im3] - low[im3]) / (p2 - p1)
        if not (TONE_SLOPE[0] <= tone_slope <= TONE_SLOPE[1] and IM3_SLOPE[0] <= im3_slope <= IM3_SLOPE[1]):
            raise MeasError(f"the {side} side's slopes are {tone_slope:.3f} and {im3_slope:.3f} between "
                            f"{p1:g} and {p2:g} dBm: not the region of slopes 1 and 3")
        value = np.mean([p + (powers[tone] - powers[im3]) / 2 for p, powers in ((p1, low), (p2, high))])
        sides[side] = {"iip3_dbm": float(value), "tone_slope": tone_slope, "im3_slope": im3_slope}
    worse = min(sides, key=lambda side: sides[side]["iip3_dbm"])
    return {**sides[worse], "side": worse, "sides": sides}
