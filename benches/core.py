# ----------------------------------------------------------------------------
# core.py   worse phase margin of the drawn core's two loops
# ----------------------------------------------------------------------------
import os
import sys

from benches.loops import loop_gain
from felsa.loop import phase_margin


def main():
    folder = os.environ["SIGNOFF_DIR"]
    margins = {}
    for loop in ("active", "blind"):
        margins[loop], crossing = phase_margin(*loop_gain(folder, loop))
        print("pm_%s_deg = %.4g" % (loop, margins[loop]))
        print("fu_%s_khz = %.4g" % (loop, crossing / 1e3))
    print("pm_deg = %.4g" % min(margins.values()))


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError) as error:
        sys.exit("core: %s" % error)
