# ----------------------------------------------------------------------------
# trim.py   trim at 27 C, residual at -20 C and 80 C
# ----------------------------------------------------------------------------
import sys

import numpy as np

from felsa.deck import BenchError, compose, run, signoff_environment
from felsa.search import BITS, CODES, residual_lsb, search_table, worst
from felsa.ngspice_output import read_table

TRIM_TEMP   = 27
CHECK_TEMPS = (-20, 80)
SPREAD      = 0.03
LIMIT_LSB   = 1.0
TABLE       = "trim.txt"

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


def control(vdd):
    # The code sources are altered in place rather than through alterparam and
    # reset, so that the circuit is never parsed again within the sample.
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "unset appendwrite"]
    for temp in (TRIM_TEMP, *CHECK_TEMPS):
        lines.append("option temp=%g" % temp)
        for code in range(CODES):
            lines += code_lines(code, vdd)
            lines += ["op", "let temperature = %g" % temp, "let code = %d" % code,
                      "wrdata %s temperature code i(vx) i(v.xbol.vblind)" % TABLE,
                      "set appendwrite", "unset wr_vecnames"]
    lines.append(".endc")
    return "\n".join(lines)


def residuals(table, temp):
    """Residual in LSB at every code, at one temperature."""
    rows = np.nonzero(np.isclose(table["temperature"], temp))[0]
    if len(rows) != CODES or not np.array_equal(table["code"][rows], np.arange(CODES)):
        raise BenchError("%s lacks the sixteen codes at %g C" % (TABLE, temp))
    return [residual_lsb(table["i(vx)"][k], table["i(v.xbol.vblind)"][k]) for k in rows]


def search(environment, ratio):
    """Residual in LSB at every code, at 27 C, -20 C and 80 C, from one run
    of the trim deck."""
    deck = compose("Felsa trim search, operating points at 27 C, -20 C and 80 C",
                   CIRCUIT.format(ratio=ratio) + "\n" + control(environment["vdd"]), environment, column="column_op")
    run(deck, "trim", environment, outputs=[TABLE])
    try:
        table = read_table(environment["folder"] / TABLE, ["temperature", "code", "i(vx)", "i(v.xbol.vblind)"])
        return {temp: residuals(table, temp) for temp in (TRIM_TEMP, *CHECK_TEMPS)}
    except ValueError as error:
        raise BenchError(str(error)) from error


def main():
    environment = signoff_environment()
    ratio = bolometer_ratio(environment["seed"])
    measured = search(environment, ratio)

    try:
        trim = measured[TRIM_TEMP]
        kept = search_table(trim).kept
        cold, hot = (measured[temp][kept] for temp in CHECK_TEMPS)
        worst_lsb = worst([cold, hot])
    except ValueError as error:
        raise BenchError(str(error)) from error

    print("pass = %d" % (abs(worst_lsb) <= LIMIT_LSB))
    print("worst_lsb = %.4f" % worst_lsb)
    print("code = %d" % kept)
    print("trim_lsb = %.4f" % trim[kept])
    print("cold_lsb = %.4f" % cold)
    print("hot_lsb = %.4f" % hot)
    print("u_pct = %.4f" % (100 * (ratio - 1)))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit("trim: %s" % error)
