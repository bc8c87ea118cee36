# ----------------------------------------------------------------------------
# column.py   start-up time and residual of the column bench
# ----------------------------------------------------------------------------
import os
import re
import sys

import numpy as np

from felsa.transient import settling_time, slope
from felsa.wrdata import read_table

BIAS = 0.5
BAND = 2.5e-3
INTEGRATE = (72e-6, 118e-6)
CODE_READ = 100e-6
LOADED = 11
SWING = (0.35, 1.25)


def main():
    log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    cint = read_figure(log, "cint_farad")
    if not 5e-12 < cint < 20e-12:
        raise SystemExit("column: Cint of %.3g F is not near 10 pF" % cint)

    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "column.txt"),
                       ["v(vout)", "v(vdd)", "v(bol_act)", "v(bol_blind)", "i(v.xbol.vblind)",
                        "v(xcolumn.code3)", "v(xcolumn.code2)", "v(xcolumn.code1)", "v(xcolumn.code0)"])
    time = table["time"]
    vdd = table["v(vdd)"]

    # start-up, from the start of the supply ramp
    startup = max(settling_time(time, vdd - table["v(bol_act)"], BIAS, BAND),
                  settling_time(time, vdd - table["v(bol_blind)"], BIAS, BAND))

    # code on the pins during integration
    index = np.searchsorted(time, CODE_READ)
    supply = vdd[index]
    bits = [table["v(xcolumn.code%d)" % bit][index] for bit in (3, 2, 1, 0)]
    if any(supply * 0.1 < level < supply * 0.9 for level in bits):
        raise SystemExit("column: a code pin sits between the rails")
    code = sum(int(level > supply / 2) << (3 - position) for position, level in enumerate(bits))
    if code != LOADED:
        raise SystemExit("column: the register holds code %d, not %d" % (code, LOADED))

    # residual from the integration slope
    window = (time >= INTEGRATE[0]) & (time <= INTEGRATE[1])
    blind = np.mean(np.abs(table["i(v.xbol.vblind)"][window]))
    swing = table["v(vout)"][window]
    if swing.min() < SWING[0] or swing.max() > SWING[1]:
        raise SystemExit("column: vout leaves %.2f to %.2f V while integrating" % SWING)
    residual = -cint * slope(time, table["v(vout)"], *INTEGRATE)

    print("startup_us = %.4g" % (startup * 1e6))
    print("residual_lsb = %.4g" % (residual / (0.01 * blind)))
    print("code_read = %d" % code)
    print("cint_pf = %.4g" % (cint * 1e12))
    print("blind_ua = %.4g" % (blind * 1e6))


def read_figure(path, name):
    """Value of the last 'name = value' line of a run log."""
    with open(path) as handle:
        values = re.findall(r"^%s = (\S+)\s*$" % re.escape(name), handle.read(), re.M)
    if not values:
        raise ValueError("%s has no %s" % (path, name))
    return float(values[-1])


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError) as error:
        sys.exit("column: %s" % error)
