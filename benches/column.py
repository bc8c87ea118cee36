# ----------------------------------------------------------------------------
# column.py   start-up time, residual and step of the column bench
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

from felsa.step import fall, neighbour, step_ratio
from felsa.transient import settling_time, slope
from felsa.ngspice_output import read_cint, read_table

BIAS      = 0.5
BAND      = 2.5e-3
KEPT      = (72e-6, 118e-6)
SECOND    = 60e-6  # the neighbour's load, reset and integration come this much later
OTHER     = (KEPT[0] + SECOND, KEPT[1] + SECOND)
CODE_READ = 100e-6
LOADED    = 11
SWING     = (0.35, 1.25)
TIE       = 1e-3  # a smaller fall gives no direction to check
NAMES     = ["v(vout)", "v(vdd)", "v(bol_act)", "v(bol_blind)", "i(v.xbol.vblind)"]
PINS      = ["v(xcolumn.code%d)" % bit for bit in (3, 2, 1, 0)]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    try:
        cint, units = read_cint(os.path.join(folder, "capacitors.txt"), os.path.join(folder, "listing.txt"))
    except ValueError as error:
        raise SystemExit("column: %s" % error) from None

    table = read_table(os.path.join(folder, "column.txt"), NAMES + PINS)
    time = table["time"]
    vdd = table["v(vdd)"]
    vout = table["v(vout)"]

    # start-up, from the start of the supply ramp
    startup = max(settling_time(time, vdd - table["v(bol_act)"], BIAS, BAND),
                  settling_time(time, vdd - table["v(bol_blind)"], BIAS, BAND))

    # codes on the pins during both integrations
    code = code_held(table, CODE_READ)
    if code != LOADED:
        raise SystemExit("column: the register holds code %d, not %d" % (code, LOADED))
    kept_fall = fall(time, vout, *KEPT)
    other = code_held(table, CODE_READ + SECOND)
    if abs(other - code) != 1:
        raise SystemExit("column: the second load holds code %d, not a neighbour of %d" % (other, code))
    if abs(kept_fall) > TIE and other != neighbour(code, kept_fall):
        raise SystemExit("column: the second load holds code %d, away from vcm" % other)

    # step between the two integrations
    # A flat or scaled vout must print a failing ratio here, not stop the
    # script, because a planted fault that crashes the bench is not caught.
    other_fall = fall(time, vout, *OTHER)
    blind = [np.mean(np.abs(table["i(v.xbol.vblind)"][inside(time, window)])) for window in (KEPT, OTHER)]
    ratio = step_ratio(code, kept_fall, other, other_fall, np.mean(blind), cint, KEPT[1] - KEPT[0])
    print("step_ratio = %.4g" % ratio)
    print("neighbour_code = %d" % other)
    print("kept_fall_mv = %.4g" % (1e3 * kept_fall))
    print("neighbour_fall_mv = %.4g" % (1e3 * other_fall))

    # residual from the integration slope
    swing = vout[inside(time, KEPT)]
    if swing.min() < SWING[0] or swing.max() > SWING[1]:
        raise SystemExit("column: vout leaves %.2f to %.2f V while integrating" % SWING)
    residual = -cint * slope(time, vout, *KEPT)

    print("startup_us = %.4g" % (startup * 1e6))
    print("residual_lsb = %.4g" % (residual / (0.01 * blind[0])))
    print("code_read = %d" % code)
    print("cint_pf = %.4g" % (cint * 1e12))
    print("cint_units = %d" % units)
    print("blind_ua = %.4g" % (blind[0] * 1e6))


def inside(time, window):
    return (time >= window[0]) & (time <= window[1])


def code_held(table, moment):
    """Code on the pins at moment, MSB first; every pin near a rail."""
    index = np.searchsorted(table["time"], moment)
    if index >= table["time"].size:
        raise ValueError("the record ends before %g s" % moment)
    supply = table["v(vdd)"][index]
    bits = [table[pin][index] for pin in PINS]
    if any(supply * 0.1 < level < supply * 0.9 for level in bits):
        raise SystemExit("column: a code pin sits between the rails at %g s" % moment)
    return sum(int(level > supply / 2) << (3 - position) for position, level in enumerate(bits))


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError) as error:
        sys.exit("column: %s" % error)
