# ----------------------------------------------------------------------------
# line.py   straight-line fit of an integrator's transfer
# ----------------------------------------------------------------------------
import numpy as np


def _vectors(*vectors):
    arrays = [np.asarray(vector, dtype=float) for vector in vectors]
    shape = arrays[0].shape
    if len(shape) != 1 or shape[0] < 2 or any(array.shape != shape for array in arrays):
        raise ValueError("vectors must be one-dimensional, equal in length and hold two points")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ValueError("vectors must be finite")
    return arrays


def low_intervals(time, level, threshold):
    """(start, stop) times of every stretch where level lies below threshold.

    A stretch that opens or closes the record is left out, because its length
    is unknown.
    """
    time, level = _vectors(time, level)
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not fall")
    low = level < threshold
    edges = np.diff(low.astype(int))
    falls = np.nonzero(edges == 1)[0] + 1
    rises = np.nonzero(edges == -1)[0] + 1
    if low[0]:
        rises = rises[1:]
    return [(time[start], time[stop]) for start, stop in zip(falls, rises)]


def charge(time, current, start, stop):
    """Time and running charge of current from start to stop, trapezoidal."""
    time, current = _vectors(time, current)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise ValueError("window %g to %g s lies outside the record" % (start, stop))
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    steps = 0.5 * (values[1:] + values[:-1]) * np.diff(points)
    return points, np.concatenate(([0.0], np.cumsum(steps)))


def line_deviation(x, y):
    """Slope, intercept and the largest distance of y from its least-squares
    line, signed as y less the line."""
    x, y = _vectors(x, y)
    if np.ptp(x) == 0:
        raise ValueError("x holds a single value, so no line can be fitted")
    slope, intercept = np.polyfit(x, y, 1)
    residual = y - (slope * x + intercept)
    worst = np.argmax(np.abs(residual))
    return slope, intercept, residual[worst]
