# ----------------------------------------------------------------------------
# probes.py   synthetic two-run probe data for loop-gain tests
# ----------------------------------------------------------------------------
import numpy as np


def two_pole_loop(freq, dc_gain, pole1, pole2):
    s = 2j * np.pi * np.asarray(freq)
    return dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def probe_runs(gain, output_impedance, load_admittance):
    """Load-side voltage and driver-to-load current of both probe runs.

    The driver gives v_a = -A v_b - Zo i, the load takes i + I = Yl v_b, and
    the series probe sets v_b = v_a + V.
    """
    den = 1 + gain + output_impedance * load_admittance
    return (1 / den, load_admittance / den,
            -output_impedance / den, 1 - load_admittance * output_impedance / den)


def write_probe_tables(paths, freq, gain, voltage_name, current_name, output_impedance, load_admittance):
    """Both runs as ngspice wrdata tables, the probe's branch current running
    from load to driver as ngspice reports it."""
    v1, i1, v2, i2 = probe_runs(gain, output_impedance, load_admittance)
    header = " frequency %s %s %s %s\n" % (voltage_name, voltage_name, current_name, current_name)
    for path, voltage, current in zip(paths, (v1, v2), (i1, i2)):
        columns = [freq, voltage.real, voltage.imag, -current.real, -current.imag]
        rows = "\n".join(" ".join("%.12e" % value for value in row) for row in zip(*columns))
        path.write_text(header + rows + "\n")
