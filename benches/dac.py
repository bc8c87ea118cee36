# ----------------------------------------------------------------------------
# dac.py   LSB, DNL and leg weights of the dac bench
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

from felsa.dac import BITS, applied_codes, dac_figures
from felsa.ngspice_output import read_table

PINS = ["v(code3)", "v(code2)", "v(code1)", "v(code0)"]


def main():
    table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "dac.txt"),
                       ["code", "v(vdd)", *PINS, "i(v.xbol.vactive)", "i(v.xbol.vblind)", "i(vx)"])
    intended = np.rint(table["code"]).astype(int)
    codes = applied_codes(np.column_stack([table[pin] for pin in PINS]), table["v(vdd)"])
    if not np.array_equal(codes, intended):
        raise ValueError("pins carry codes %s, not %s" % (codes.tolist(), intended.tolist()))

    # the skim is what the active current leaves after the residual into x
    skim = table["i(v.xbol.vactive)"] - table["i(vx)"]
    figures = dac_figures(codes, skim, table["i(v.xbol.vblind)"])

    print("lsb_pct = %.5g" % figures["lsb_pct"])
    print("dnl_max_lsb = %.4g" % figures["dnl_max_lsb"])
    print("monotonic = %d" % figures["monotonic"])
    for bit in range(BITS):
        print("leg%d_units = %.5g" % (bit, figures["leg_units"][bit]))
    for step, code in enumerate(codes):
        print("code_step%d = %d" % (step, code))
    print("blind_ua = %.5g" % (np.mean(table["i(v.xbol.vblind)"]) * 1e6))


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError) as error:
        sys.exit("dac: %s" % error)
