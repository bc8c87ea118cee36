# ----------------------------------------------------------------------------
# ctia_linearity.py   CTIA line deviation and reset residue
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

from felsa.line import charge, line_deviation, low_intervals
from felsa.wrdata import read_table

SPAN = (0.35, 1.25)
REACH = 0.01


def main():
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "linearity.txt"),
                       ["v(vout)", "v(x)", "v(ctia_reset)", "i(vcore)", "i(vbench)"])
    time = table["time"]
    vout = table["v(vout)"]
    reset = table["v(ctia_reset)"]
    sunk = table["i(vbench)"] - table["i(vcore)"]

    # integrations while the pin is fully low, resets while it is fully high
    high = reset.max()
    integrations = low_intervals(time, reset, 0.1 * high)
    resets = low_intervals(time, -reset, -0.9 * high)
    if len(integrations) != 2:
        raise ValueError("expected two integrations, found %d" % len(integrations))

    # vout against the charge taken from x, both integrations on one line
    charges, levels = [], []
    for start, stop in integrations:
        points, taken = charge(time, sunk, start, stop)
        charges.append(taken)
        levels.append(np.interp(points, time, vout))
    charges = np.concatenate(charges)
    levels = np.concatenate(levels)
    if levels.min() > SPAN[0] + REACH or levels.max() < SPAN[1] - REACH:
        raise ValueError("vout spans %.3f to %.3f V, short of %.2f to %.2f V"
                         % (levels.min(), levels.max(), SPAN[0], SPAN[1]))
    slope, _, worst = line_deviation(charges, levels)

    # Cint voltage at the end of the reset after each integration
    ends = []
    for _, stop in integrations:
        following = [end for start, end in resets if start >= stop]
        if not following:
            raise ValueError("no complete reset follows the integration ending at %g s" % stop)
        ends.append(following[0])
    left = np.interp(ends, time, table["v(x)"] - vout)

    print("deviation_pct = %.4f" % (100 * abs(worst) / (SPAN[1] - SPAN[0])))
    print("vout_low_v = %.4f" % levels.min())
    print("vout_high_v = %.4f" % levels.max())
    print("cint_pf = %.4f" % (1e12 / slope))
    print("cint_left_mv = %.4f" % (1e3 * np.abs(left).max()))


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError) as error:
        sys.exit("ctia_linearity: %s" % error)
