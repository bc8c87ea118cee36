# ----------------------------------------------------------------------------
# step.py   one-code step check of the CTIA's gain
# ----------------------------------------------------------------------------
import math

import numpy as np

from felsa.search import CODES, LSB_PART
from felsa.transient import waveform


def _positive(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError("%s is not a number: %r" % (what, value)) from error
    if not math.isfinite(number) or number <= 0:
        raise ValueError("%s must be positive and finite, not %r" % (what, value))
    return number


def neighbour(code, fall):
    """Code next to code toward vcm: one up where its run fell, one down
    where it rose or stayed flat, and the only neighbour at either end."""
    if not 0 <= code < CODES or int(code) != code:
        raise ValueError("code %r lies outside 0 to %d" % (code, CODES - 1))
    if not math.isfinite(fall):
        raise ValueError("fall is not finite: %r" % fall)
    if code == 0:
        return 1
    if code == CODES - 1:
        return CODES - 2
    return code + 1 if fall > 0 else code - 1


def fall(time, values, begin, end):
    """Fall of values from begin to end, both read by interpolation."""
    time, values = waveform(time, values)
    if not time[0] <= begin < end <= time[-1]:
        raise ValueError("window %g to %g s lies outside the record" % (begin, end))
    return float(np.interp(begin, time, values) - np.interp(end, time, values))


def step_ratio(kept, kept_fall, other, other_fall, blind, cint, duration):
    """Difference of the two integrations' falls, signed by the step's
    direction, against 0.01 i_b t / Cint. A healthy CTIA reads near 1, one
    stuck in reset near 0, and a Cint off by a factor of 2 near 0.5 or 2."""
    if abs(other - kept) != 1:
        raise ValueError("codes %r and %r are not neighbours" % (kept, other))
    for value, what in ((kept_fall, "fall at the kept code"), (other_fall, "fall at the neighbour")):
        if not math.isfinite(value):
            raise ValueError("%s is not finite: %r" % (what, value))
    blind = _positive(blind, "blind current")
    cint = _positive(cint, "Cint")
    duration = _positive(duration, "integration time")
    direction = other - kept
    return direction * (kept_fall - other_fall) * cint / (LSB_PART * blind * duration)
