"""Start-up timing: the event a settling is counted from, the settling time, and the inrush peak."""
import sys

import numpy as np

from meas import MeasError
from meas.window import window_mean

FINAL_FRACTION = 0.02  # the final value is the time-weighted mean over the last 2% of the run
SETTLE_BAND = 0.02     # settled: within 2% of the final value
# The final value means something only if the record has stopped moving: over the last 2% of the run
# it must stay within a quarter of the band (0.5%) of its mean, or the run is too short to judge.
FINAL_DRIFT = SETTLE_BAND / 4


def final_value(t, y, what="final value"):
    """Time-weighted mean of y over the last FINAL_FRACTION of the run."""
    t_end = t[-1]
    return window_mean(t, y, t_end - FINAL_FRACTION * (t_end - t[0]), t_end, what)


def first_reach(t, y, level, what="event"):
    """First time a rising y reaches `level`, linearly interpolated between the two points around it."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    hit = np.nonzero(y >= level)[0]
    if hit.size == 0:
        raise MeasError(f"{what}: never reaches {level:g} before the run's end")
    k = int(hit[0])
    if k == 0:
        return float(t[0])
    return float(t[k - 1] + (level - y[k - 1]) / (y[k] - y[k - 1]) * (t[k] - t[k - 1]))


def vdd98_event(t, v, what="vdd98"):
    """First time the supply reaches 98% of its final value."""
    v_final = final_value(t, v, what)
    if not v_final > 0:
        raise MeasError(f"{what}: the supply's final value {v_final:g} V is not positive")
    return first_reach(t, v, 0.98 * v_final, what)


def settle_time(t, y, t_event, what="settle"):
    """Time from t_event to the last instant |y - y_final| exceeds SETTLE_BAND |y_final|.

    The instant is interpolated between the last point outside the band and the next one. A record
    still moving by more than FINAL_DRIFT over its last FINAL_FRACTION (where y_final is taken), or
    outside the band there, has not settled, and fails. Settled before the event counts as 0, said
    on stderr."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    y_final = final_value(t, y, what)
    tol = SETTLE_BAND * abs(y_final)
    if tol == 0:
        raise MeasError(f"{what}: the final value is 0, so a 2% band is empty (block off?)")
    err = y - y_final
    outside = np.nonzero(np.abs(err) > tol)[0]
    t_final = t[-1] - FINAL_FRACTION * (t[-1] - t[0])
    tail = t >= t_final
    drift = float(np.max(np.abs(err[tail]))) if np.any(tail) else 0.0
    if drift > FINAL_DRIFT * abs(y_final):
        raise MeasError(f"{what}: still moving by {100 * drift / abs(y_final):.2g}% of its final value "
                        f"over the run's last {100 * FINAL_FRACTION:g}%: it never settles before the "
                        "run's end")
    if outside.size == 0:
        t_settle = float(t[0])
    else:
        k = int(outside[-1])
        if k == len(t) - 1 or t[k] >= t_final:
            raise MeasError(f"{what}: still outside the {100 * SETTLE_BAND:g}% band at "
                            f"{t[k]:g} s, inside the run's last {100 * FINAL_FRACTION:g}%: it never "
                            "settles before the run's end")
        target = y_final + np.sign(err[k]) * tol
        t_settle = float(t[k] + (target - y[k]) / (y[k + 1] - y[k]) * (t[k + 1] - t[k]))
    if t_settle < t_event:
        print(f"meas: {what}: within the band from {t_settle:g} s, before the event at {t_event:g} s; "
              "settling counted as 0", file=sys.stderr)
        return 0.0
    return t_settle - t_event


def peak(y):
    """Largest magnitude of y."""
    return float(np.max(np.abs(y)))

