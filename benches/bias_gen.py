# ----------------------------------------------------------------------------
# bias_gen.py   bias currents and drain voltages against their design
# ----------------------------------------------------------------------------
import os
import sys

from felsa.ngspice_output import read_printed

# design current of each load, for the bench's 1 uA of ibias
CURRENTS = {
    "loop_active_tail_a": 1e-6,
    "loop_blind_tail_a":  1e-6,
    "ctia_tail_a":        8e-6,
    "ctia_source_a_a":    10e-6,
    "ctia_source_b_a":    10e-6,
}

SOURCES = [
    "loop_active_tail_vds_v",
    "loop_blind_tail_vds_v",
    "ctia_tail_vds_v",
    "ctia_source_a_vds_v",
    "ctia_source_b_vds_v",
    "ctia_sink_a_vds_v",
    "ctia_sink_b_vds_v",
]


def current_error_pct(currents):
    """Largest departure of a load's current from its design value, in %,
    with the name of that load."""
    errors = {name: 100.0 * (currents[name] / design - 1.0) for name, design in CURRENTS.items()}
    worst = max(errors, key=lambda name: abs(errors[name]))
    return errors[worst], worst


def drain_vds_mv(voltages):
    """Smallest drain-source voltage over the current sources, in mV, with
    its source."""
    worst = min(voltages, key=voltages.get)
    return 1e3 * voltages[worst], worst


def main():
    log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    currents = {name: read_printed(log, name) for name in CURRENTS}
    voltages = {name: read_printed(log, name) for name in SOURCES}

    error, load = current_error_pct(currents)
    print("current_error_pct = %.4g" % error)
    print("current_error_load = %d" % list(CURRENTS).index(load))
    vds, source = drain_vds_mv(voltages)
    print("drain_vds_mv = %.4g" % vds)
    print("drain_vds_source = %d" % SOURCES.index(source))


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError) as error:
        sys.exit("bias_gen: %s" % error)
