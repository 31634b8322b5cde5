"""Amplitude of one tone in a transient, by a least-squares fit on the simulator's own time points.

Over the window [t1, t2] the record is fitted by  y(t) ~ c0 + c1 cos(w t) + c2 sin(w t),  w = 2 pi f,
minimising the time integral of the squared error. The points of a transient are not evenly spaced, so
each point is weighted by its share of the time (trapezoid weights): the fit then approximates the
continuous one, without resampling the record onto a uniform grid. DC and the harmonics of f are
orthogonal to the tone over whole periods only (a harmonic leaks into a fit over 4.9 periods by about
1%), so the window is cut to the whole periods from t1, and the cut said on stderr.
The amplitude is A = sqrt(c1^2 + c2^2).
"""
import sys

import numpy as np

from meas import MeasError
from meas.window import clip

MIN_PERIODS = 2          # fewer whole periods leave DC and the tone poorly separated
MAX_STEP_PER_PERIOD = 1 / 8  # the largest time step allowed, in periods: coarser steps alias the tone


def trapezoid_weights(t):
    """w_k such that sum w_k y_k is the trapezoid integral of y over t."""
    dt = np.diff(t)
    w = np.zeros_like(t)
    w[:-1] += dt / 2
    w[1:] += dt / 2
    return w


def tone_fit(t, y, f, t1, t2, what="tone"):
    """(A, phase, dc) of the tone at f over [t1, t2]:  y ~ dc + A cos(w t + phase)."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    period = 1.0 / f
    periods = np.floor((t2 - t1) * f * (1 + 1e-9))
    if periods < MIN_PERIODS:
        raise MeasError(f"{what}: window {t2 - t1:g} s holds fewer than {MIN_PERIODS} periods of "
                        f"{f:g} Hz")
    t_end = t1 + periods * period
    if t2 - t_end > 1e-6 * period:
        print(f"meas: {what}: window cut to {periods:.0f} whole periods, [{t1:g}, {t_end:g}] s",
              file=sys.stderr)
    tw, yw = clip(t, y, t1, min(t_end, t2), what)
    step = np.max(np.diff(tw))
    if step > MAX_STEP_PER_PERIOD * period:
        raise MeasError(f"{what}: time step {step:g} s in the window is coarser than 1/"
                        f"{round(1 / MAX_STEP_PER_PERIOD)} of the period {period:g} s; set a smaller "
                        "maximum step in the deck")
    w = 2 * np.pi * f
    design = np.stack([np.ones_like(tw), np.cos(w * tw), np.sin(w * tw)], axis=1)
    root = np.sqrt(trapezoid_weights(tw))
    coef, *_ = np.linalg.lstsq(design * root[:, None], yw * root, rcond=None)
    c0, c1, c2 = coef
    # c1 cos + c2 sin = A cos(w t + phase) with A cos(phase) = c1, -A sin(phase) = c2
    return float(np.hypot(c1, c2)), float(np.arctan2(-c2, c1)), float(c0)


def tone_amplitude(t, y, f, t1, t2, what="tone"):
    """Amplitude A of the tone at f over [t1, t2]."""
    return tone_fit(t, y, f, t1, t2, what)[0]
