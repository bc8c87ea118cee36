# ----------------------------------------------------------------------------
# recovery.py   bias error after a bad row, both loops
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

from felsa.ngspice_output import read_table

# return to a good row and the end of that row, in s, as in the deck
ROWS = {
    "open":  (70e-6, 99.5e-6),
    "short": (130e-6, 159.5e-6),
}
AFTER = 5e-6
LOOPS = ("act", "blind")

# the return to a good row must move the bias by at least this much, in V
DISTURBED = 0.05

# band of the recovery row, in mV
BAND = 2.5


def bias_errors(table):
    """Bias of each loop AFTER the return to a good row less its settled
    bias at the end of that row, in mV, by (row, loop)."""
    time = table["time"]
    if time[0] > 0 or time[-1] < max(end for _, end in ROWS.values()):
        raise ValueError("the transient spans %.4g to %.4g s, short of the rows" % (time[0], time[-1]))
    errors = {}
    for row, (switch, end) in ROWS.items():
        for loop in LOOPS:
            bias = table["bias_%s" % loop]
            settled = np.interp(end, time, bias)
            after = (time >= switch) & (time <= switch + AFTER)
            if not after.any() or np.abs(bias[after] - settled).max() < DISTURBED:
                raise ValueError("the return from the %s row moved the %s bias by under %.0f mV"
                                 % (row, loop, 1e3 * DISTURBED))
            errors[row, loop] = 1e3 * (np.interp(switch + AFTER, time, bias) - settled)
    return errors


def settling(table):
    """By (row, loop): the error of largest magnitude from AFTER to the end
    of the row, in mV, and the time after the return from which the error
    stays within BAND, in us."""
    time = table["time"]
    found = {}
    for row, (switch, end) in ROWS.items():
        span = (time >= switch) & (time <= end)
        for loop in LOOPS:
            bias = table["bias_%s" % loop]
            error = 1e3 * (bias[span] - np.interp(end, time, bias))
            late = time[span] >= switch + AFTER
            peak = error[late][np.abs(error[late]).argmax()]
            outside = np.nonzero(np.abs(error) > BAND)[0]
            last = min(outside[-1] + 1, error.size - 1) if outside.size else 0
            within = time[span][last] - switch
            found[row, loop] = peak, 1e6 * within
    return found


def worst(errors):
    """The error of largest magnitude and its (row, loop)."""
    key = max(errors, key=lambda name: abs(errors[name]))
    return errors[key], key


def main():
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "recovery.txt"),
                       ["bias_%s" % loop for loop in LOOPS])
    errors = bias_errors(table)
    for (row, loop), error in errors.items():
        print("%s_%s_error_mv = %.4g" % (row, loop, error))
    for (row, loop), (peak, within) in settling(table).items():
        print("%s_%s_worst_after_mv = %.4g" % (row, loop, peak))
        print("%s_%s_within_us = %.4g" % (row, loop, within))
    error, _ = worst(errors)
    print("bias_error_mv = %.4g" % error)


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError) as error:
        sys.exit("recovery: %s" % error)
