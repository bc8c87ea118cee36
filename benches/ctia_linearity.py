# ----------------------------------------------------------------------------
# ctia_linearity.py   CTIA line deviation and reset residue
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

from felsa.line import charge, line_deviation, low_intervals
from felsa.ngspice_output import read_table

SPAN  = (0.35, 1.25)
REACH = 0.01
NAMES = ["v(vout)", "v(x)", "v(ctia_reset)", "i(vcore)", "i(vbench)"]


def integrations(table):
    """Each integration, while the reset pin is fully low, as its interval
    and vout against the charge taken from x."""
    time = table["time"]
    reset = table["v(ctia_reset)"]
    sunk = table["i(vbench)"] - table["i(vcore)"]
    found = []
    for start, stop in low_intervals(time, reset, 0.1 * reset.max()):
        points, taken = charge(time, sunk, start, stop)
        found.append(((start, stop), taken, np.interp(points, time, table["v(vout)"])))
    if len(found) != 2:
        raise ValueError("expected two integrations, found %d" % len(found))
    return found


def main():
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "linearity.txt"), NAMES)
    time = table["time"]
    vout = table["v(vout)"]
    reset = table["v(ctia_reset)"]

    # both integrations on one line; resets while the pin is fully high
    runs = integrations(table)
    resets = low_intervals(time, -reset, -0.9 * reset.max())
    charges = np.concatenate([taken for _, taken, _ in runs])
    levels = np.concatenate([level for _, _, level in runs])
    if levels.min() > SPAN[0] + REACH or levels.max() < SPAN[1] - REACH:
        raise ValueError("vout spans %.3f to %.3f V, short of %.2f to %.2f V"
                         % (levels.min(), levels.max(), SPAN[0], SPAN[1]))
    slope, _, worst = line_deviation(charges, levels)

    # Cint voltage at the end of the reset after each integration
    ends = []
    for (_, stop), _, _ in runs:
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
