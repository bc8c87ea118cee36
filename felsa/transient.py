# ----------------------------------------------------------------------------
# transient.py   settling time and integration slope of waveforms
# ----------------------------------------------------------------------------
import numpy as np


def waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be equal-length vectors")
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(values)):
        raise ValueError("time must not fall and values must be finite")
    return time, values


def settling_time(time, values, target, band):
    """First time after which values stay within band of target to the end,
    interpolated between the last point outside and the next."""
    time, values = waveform(time, values)
    outside = np.nonzero(np.abs(values - target) > band)[0]
    if outside.size == 0:
        return time[0]
    last = outside[-1]
    if last == time.size - 1:
        raise ValueError("waveform has not settled by the end of the run")

    # The step after a quiet stretch can be long, so the crossing of the
    # band's edge is found on the line between the two points.
    edge = target + np.copysign(band, values[last] - target)
    share = (values[last] - edge) / (values[last] - values[last + 1])
    return time[last] + share * (time[last + 1] - time[last])


def slope(time, values, start, stop):
    """Least-squares slope of values over start <= time <= stop."""
    time, values = waveform(time, values)
    if not start < stop:
        raise ValueError("window must open before it closes")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise ValueError("fewer than 10 points inside the window")
    if time[inside][-1] - time[inside][0] < 0.5 * (stop - start):
        raise ValueError("the points cover less than half of the window")
    return np.polyfit(time[inside], values[inside], 1)[0]
