# ----------------------------------------------------------------------------
# column.py   start-up time, residual and step of the column bench
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

from felsa.step import fall, neighbour, step_ratio
from felsa.transient import settling_time, slope
from felsa.ngspice_output import read_printed, read_table

BIAS = 0.5
BAND = 2.5e-3
INTEGRATE = (72e-6, 118e-6)
CODE_READ = 100e-6
LOADED = 11
SWING = (0.35, 1.25)
TIE = 1e-3  # a smaller fall gives no direction to check
PINS = ["v(xcolumn.code%d)" % bit for bit in (3, 2, 1, 0)]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    cint = read_printed(os.path.join(folder, "run.log"), "cint_farad")
    if not 5e-12 < cint < 20e-12:
        raise SystemExit("column: Cint of %.3g F is not near 10 pF" % cint)

    table = read_table(os.path.join(folder, "column.txt"),
                       ["v(vout)", "v(vdd)", "v(bol_act)", "v(bol_blind)", "i(v.xbol.vblind)", *PINS])
    second = read_table(os.path.join(folder, "step.txt"), ["v(vout)", "v(vdd)", "i(v.xbol.vblind)", *PINS])
    time = table["time"]
    vdd = table["v(vdd)"]

    # start-up, from the start of the supply ramp
    startup = max(settling_time(time, vdd - table["v(bol_act)"], BIAS, BAND),
                  settling_time(time, vdd - table["v(bol_blind)"], BIAS, BAND))

    # codes on the pins during both integrations
    code = code_held(table)
    if code != LOADED:
        raise SystemExit("column: the register holds code %d, not %d" % (code, LOADED))
    kept_fall = fall(time, table["v(vout)"], *INTEGRATE)
    other = code_held(second)
    if abs(other - code) != 1:
        raise SystemExit("column: the second run holds code %d, not a neighbour of %d" % (other, code))
    if abs(kept_fall) > TIE and other != neighbour(code, kept_fall):
        raise SystemExit("column: the second run holds code %d, away from vcm" % other)

    # step between the two integrations
    # A flat or scaled vout must print a failing ratio here, not stop the
    # script, because a planted fault that crashes the bench is not caught.
    other_fall = fall(second["time"], second["v(vout)"], *INTEGRATE)
    both = [np.mean(np.abs(run["i(v.xbol.vblind)"][(run["time"] >= INTEGRATE[0]) & (run["time"] <= INTEGRATE[1])]))
            for run in (table, second)]
    ratio = step_ratio(code, kept_fall, other, other_fall, np.mean(both), cint, INTEGRATE[1] - INTEGRATE[0])
    print("step_ratio = %.4g" % ratio)
    print("neighbour_code = %d" % other)
    print("kept_fall_mv = %.4g" % (1e3 * kept_fall))
    print("neighbour_fall_mv = %.4g" % (1e3 * other_fall))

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


def code_held(table):
    """Code on the pins at CODE_READ, MSB first; every pin near a rail."""
    index = np.searchsorted(table["time"], CODE_READ)
    if index >= table["time"].size:
        raise ValueError("the record ends before %g s" % CODE_READ)
    supply = table["v(vdd)"][index]
    bits = [table[pin][index] for pin in PINS]
    if any(supply * 0.1 < level < supply * 0.9 for level in bits):
        raise SystemExit("column: a code pin sits between the rails")
    return sum(int(level > supply / 2) << (3 - position) for position, level in enumerate(bits))


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError) as error:
        sys.exit("column: %s" % error)
