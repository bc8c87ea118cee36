# ----------------------------------------------------------------------------
# ctia_stability.py   CTIA phase margin in reset and integrate
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

from felsa.loop import phase_margin, return_ratio
from felsa.ngspice_output import read_table

PHASES = ("reset", "integrate")
VECTORS = ["v(sense)", "i(vprobe)"]


def phase_figures(folder, phase):
    driven = read_table(os.path.join(folder, phase + "_v.txt"), VECTORS)
    pulled = read_table(os.path.join(folder, phase + "_i.txt"), VECTORS)
    freq = driven["frequency"]
    if pulled["frequency"].shape != freq.shape or np.any(pulled["frequency"] != freq):
        raise ValueError("the two %s runs differ in frequency" % phase)

    # i is the current from x into sense, against the source's own sign
    gain = return_ratio(driven["v(sense)"], -driven["i(vprobe)"],
                        pulled["v(sense)"], -pulled["i(vprobe)"])
    return phase_margin(freq, gain)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    figures = {phase: phase_figures(folder, phase) for phase in PHASES}

    for phase in PHASES:
        margin, crossing = figures[phase]
        print("pm_%s_deg = %.2f" % (phase, margin))
        print("ugf_%s_mhz = %.3f" % (phase, crossing / 1e6))
    print("pm_deg = %.2f" % min(margin for margin, _ in figures.values()))


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError) as error:
        sys.exit("ctia_stability: %s" % error)
