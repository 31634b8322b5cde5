"""Time-weighted means and integrals over a window of non-uniform time points, and picking a worst.

A transient's points are not evenly spaced (the simulator refines near edges), so a plain average of
samples weights the edges; the integral by the trapezoid rule on the points themselves does not.
"""
import numpy as np

from meas import MeasError


def clip(t, y, t1, t2, what):
    """The samples in [t1, t2], with the window's ends added by linear interpolation."""
    if not t2 > t1:
        raise MeasError(f"{what}: window [{t1:g}, {t2:g}] s is empty or reversed")
    # the last time point of a run may fall a rounding short of its stop time
    slack = 1e-9 * (t[-1] - t[0])
    if t1 < t[0] - slack or t2 > t[-1] + slack:
        raise MeasError(f"{what}: window [{t1:g}, {t2:g}] s is outside the data "
                        f"[{t[0]:g}, {t[-1]:g}] s (run too short or file truncated)")
    t1, t2 = max(t1, t[0]), min(t2, t[-1])
    inside = (t > t1) & (t < t2)
    tw = np.concatenate(([t1], t[inside], [t2]))
    yw = np.concatenate(([np.interp(t1, t, y)], y[inside], [np.interp(t2, t, y)]))
    return tw, yw


def integral(t, y, t1=None, t2=None, what="integral"):
    """Integral of y dt over [t1, t2] (whole record by default), trapezoid rule on the points."""
    t1 = t[0] if t1 is None else t1
    t2 = t[-1] if t2 is None else t2
    tw, yw = clip(np.asarray(t, float), np.asarray(y, float), t1, t2, what)
    return float(np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(tw)))


def window_mean(t, y, t1, t2, what="window mean"):
    """Time-weighted mean  <y> = (1 / (t2 - t1)) * integral of y dt over [t1, t2]."""
    return integral(t, y, t1, t2, what) / (t2 - t1)


def worst(values, sense):
    """Index and value of the worst of `values`: sense "max" takes the largest, "min" the least."""
    v = np.asarray(values, float)
    if v.size == 0:
        raise MeasError("worst of an empty set")
    if not np.all(np.isfinite(v)):
        raise MeasError("worst of a set holding a value that is not finite")
    if sense == "max":
        k = int(np.argmax(v))
    elif sense == "min":
        k = int(np.argmin(v))
    else:
        raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")
    return k, float(v[k])
