# ----------------------------------------------------------------------------
# loop.py   loop gain, phase margin and OTA headroom
# ----------------------------------------------------------------------------
import math

import numpy as np

# Stands in for the input pair's saturation voltage where only node voltages
# are known. It lies above the kit's vdsat of the bias OTA pairs at every
# corner and temperature (0.065 V at -20 C, 0.092 V at 80 C), so the margin
# is never kinder than drain-source less vdsat.
SATURATION = 0.1


def return_ratio(v1, i1, v2, i2):
    """Loop gain T from the two AC runs of a series voltage probe and a shunt
    current probe at one break point.

    Run 1 drives the voltage probe (load side minus driver side = 1 V), run 2
    pulls 1 A out of the load side. v is the load-side voltage and i the
    current from the driver side into the load side, in each run. T is
    positive at DC for negative feedback.
    """
    v1, i1, v2, i2 = (np.asarray(value, dtype=complex) for value in (v1, i1, v2, i2))
    if not (v1.shape == i1.shape == v2.shape == i2.shape) or v1.size == 0:
        raise ValueError("probe vectors must be non-empty and of equal length")
    d = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    return -1 / (1 - 1 / d)


def phase_margin(freq, gain):
    """Phase margin in degrees and unity-gain frequency of loop gain T,
    taken where |T| first falls through 1."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 2:
        raise ValueError("frequency and gain must be equal-length vectors")
    if np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(gain)):
        raise ValueError("frequency must rise and gain must be finite")

    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise ValueError("loop gain is below 1 at the lowest frequency")
    if abs(phase[0]) > 45:
        raise ValueError("loop gain is not positive at the lowest frequency (%.1f deg)" % phase[0])
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise ValueError("loop gain never falls to 1")

    # log-log interpolation between the two points around the crossing
    k = below[0]
    x0, x1 = np.log10(freq[k - 1 : k + 1])
    y0, y1 = np.log10(magnitude[k - 1 : k + 1])
    share = y0 / (y0 - y1)
    crossing = 10 ** (x0 + share * (x1 - x0))
    phase_at_crossing = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180 + phase_at_crossing, crossing


def headroom(drain, source, allowance=SATURATION):
    """Drain-source voltage of a saturated device less its allowance."""
    for value, what in ((drain, "drain"), (source, "source")):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError("%s voltage is not a finite number: %r" % (what, value))
    return drain - source - allowance
