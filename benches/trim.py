# ----------------------------------------------------------------------------
# trim.py   trim at 27 C, residual at -20 C and 80 C
# ----------------------------------------------------------------------------
import sys
from typing import NamedTuple

import numpy as np

from felsa.deck import BenchError, compose, signoff_environment, startup
from felsa.libngspice import Session
from felsa.search import BITS, Search, residual_lsb, worst

TRIM_TEMP   = 27
CHECK_TEMPS = (-20, 80)
SPREAD      = 0.03
LIMIT_LSB   = 1.0

CIRCUIT = """
* references, bolometers and loads
Xref    vdd vbias vcm ibias felsa_references
Xbol    vdd bol_act bol_blind felsa_bolometers ratio={ratio:.9f}
Cout    vout 0 1p

* CTIA held in reset, residual read in a 0 V source at x
Vreset  reset_drive 0 {{vdd}}
Rreset  reset_drive ctia_reset 1k
Vx      x_core x_ctia 0

Xcode   code3 code2 code1 code0 code_sources
Xcolumn vdd 0 bol_act bol_blind vbias vcm ibias ctia_reset x_core x_ctia
+       code3 code2 code1 code0 vout column_op
"""


def bolometer_ratio(seed):
    """Ra / Rb of one sample, 1 + u with u uniform within the spread."""
    if seed is None:
        return 1.0
    return 1 + np.random.default_rng(seed).uniform(-SPREAD, SPREAD)


def code_lines(code, vdd):
    """Control lines that set the code sources to one code."""
    return ["alter v.xcode.vcode%d dc=%g" % (bit, vdd * (code >> bit & 1)) for bit in range(BITS)]


class Trim(NamedTuple):
    kept: int
    trials: dict     # residual in LSB at each code measured at 27 C
    residuals: dict  # residual in LSB at the kept code, at 27 C, -20 C and 80 C


def trim(measure):
    """The tester's search at 27 C, then the kept code at -20 C and 80 C.
    measure(code, temp) gives the residual in LSB, and is asked once for each
    code and temperature."""
    tester = Search()
    trials = {}
    while tester.trial is not None:
        code = tester.trial
        if code not in trials:
            trials[code] = measure(code, TRIM_TEMP)
        tester.record(trials[code])
    residuals = {TRIM_TEMP: trials[tester.kept]}
    residuals.update((temp, measure(tester.kept, temp)) for temp in CHECK_TEMPS)
    return Trim(tester.kept, trials, residuals)


def search(environment, ratio):
    """The trim on the transistors of one sample, one operating point at a
    time in the shared library."""
    deck = compose("Felsa trim search, operating points at 27 C, -20 C and 80 C",
                   CIRCUIT.format(ratio=ratio), environment, column="column_op")
    path = environment["folder"] / "trim.sp"
    path.write_text(deck)
    session = Session(str(path), environment["folder"] / "trim.log", startup())
    vdd = environment["vdd"]

    def measure(code, temp):
        # The code sources are altered in place rather than through
        # alterparam and reset, so that the circuit is never parsed again.
        session.commands(["option temp=%g" % temp, *code_lines(code, vdd), "op"])
        return residual_lsb(session.value("i(vx)"), session.value("i(v.xbol.vblind)"))

    try:
        return trim(measure)
    except ValueError as error:
        raise BenchError(str(error)) from error


def main():
    environment = signoff_environment()
    ratio = bolometer_ratio(environment["seed"])
    trimmed = search(environment, ratio)
    cold, hot = (trimmed.residuals[temp] for temp in CHECK_TEMPS)
    try:
        worst_lsb = worst([cold, hot])
    except ValueError as error:
        raise BenchError(str(error)) from error

    print("pass = %d" % (abs(worst_lsb) <= LIMIT_LSB))
    print("worst_lsb = %.4f" % worst_lsb)
    print("code = %d" % trimmed.kept)
    print("trim_lsb = %.4f" % trimmed.residuals[TRIM_TEMP])
    print("cold_lsb = %.4f" % cold)
    print("hot_lsb = %.4f" % hot)
    print("u_pct = %.4f" % (100 * (ratio - 1)))
    print("operating_points = %d" % (len(trimmed.trials) + len(CHECK_TEMPS)))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit("trim: %s" % error)
