# ----------------------------------------------------------------------------
# loops.py   phase margin and OTA headroom of both bias loops
# ----------------------------------------------------------------------------
import os
import sys

from felsa.loop import headroom, phase_margin, return_ratio
from felsa.ngspice_output import read_printed, read_table


NODES = {"active": "act", "blind": "blind"}


def loop_gain(folder, loop):
    """Loop gain of one bias loop from its voltage-probe and current-probe runs."""
    node, probe = "v(sense_%s)" % NODES[loop], "i(vprobe_%s)" % NODES[loop]
    runs = [read_table(os.path.join(folder, "loop_%s_%s.txt" % (loop, kind)), [node, probe])
            for kind in ("voltage", "current")]
    freq = runs[0]["frequency"].real
    if freq.shape != runs[1]["frequency"].shape or abs(runs[1]["frequency"].real - freq).max() > 0:
        raise ValueError("the %s loop's probe runs have different frequencies" % loop)
    # the current from the bolometer node into the OTA input is -i(vprobe)
    return freq, return_ratio(runs[0][node], -runs[0][probe], runs[1][node], -runs[1][probe])


def main():
    folder = os.environ["SIGNOFF_DIR"]
    log = os.path.join(folder, "run.log")
    nets = {name: read_printed(log, name) for name in
            ["%s_%s_v" % (net, loop) for loop in ("active", "blind") for net in ("tail", "mirror", "gate")]}
    for loop in ("active", "blind"):
        tail = nets["tail_%s_v" % loop]
        print("headroom_diode_%s_v = %.5g" % (loop, headroom(nets["mirror_%s_v" % loop], tail)))
        print("headroom_output_%s_v = %.5g" % (loop, headroom(nets["gate_%s_v" % loop], tail)))
    for loop in ("active", "blind"):
        margin, crossing = phase_margin(*loop_gain(folder, loop))
        print("pm_%s_deg = %.4g" % (loop, margin))
        print("fu_%s_khz = %.4g" % (loop, crossing / 1e3))


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError) as error:
        sys.exit("loops: %s" % error)
