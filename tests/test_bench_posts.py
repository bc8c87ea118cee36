# ----------------------------------------------------------------------------
# test_bench_posts.py   ctia_stability and column post scripts
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from probes import two_pole_loop, write_probe_tables

ROOT = Path(__file__).resolve().parents[1]
FREQ = np.logspace(0, 8, 801)


def run_post(module, folder):
    done = subprocess.run([sys.executable, "-m", module], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    printed = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    return done.returncode, printed


# ----------------------------------------------------------------------------
# ctia_stability
# ----------------------------------------------------------------------------
def write_phase(folder, phase, gain, output_impedance=1e3, load_admittance=1e-7):
    paths = [folder / ("%s_%s.txt" % (phase, kind)) for kind in ("v", "i")]
    write_probe_tables(paths, FREQ, gain, "v(sense)", "i(vprobe)", output_impedance, load_admittance)


# about 90 deg at 1 MHz, and 51.9 deg at 7.86 kHz
WIDE = two_pole_loop(FREQ, 1e4, 100.0, 1e12)
NARROW = two_pole_loop(FREQ, 1e3, 10.0, 1e4)


@pytest.mark.parametrize("reset, integrate, worst", [(WIDE, NARROW, 51.9), (NARROW, WIDE, 51.9)])
def test_ctia_worse_phase_in_both_orders(tmp_path, reset, integrate, worst):
    write_phase(tmp_path, "reset", reset)
    write_phase(tmp_path, "integrate", integrate)
    code, printed = run_post("benches.ctia_stability", tmp_path)
    assert code == 0
    assert float(printed["pm_deg"]) == pytest.approx(worst, abs=0.3)
    margins = sorted([float(printed["pm_reset_deg"]), float(printed["pm_integrate_deg"])])
    assert margins[0] == pytest.approx(worst, abs=0.3)
    assert margins[1] == pytest.approx(90, abs=0.5)


def test_ctia_missing_phase_fails(tmp_path):
    write_phase(tmp_path, "reset", WIDE)
    code, printed = run_post("benches.ctia_stability", tmp_path)
    assert code != 0 and "pm_deg" not in printed


# ----------------------------------------------------------------------------
# column
# ----------------------------------------------------------------------------
NAMES = ["v(vout)", "v(vdd)", "v(bol_act)", "v(bol_blind)", "i(v.xbol.vblind)",
         "v(xcolumn.code3)", "v(xcolumn.code2)", "v(xcolumn.code1)", "v(xcolumn.code0)"]
BLIND = 0.585e-6


def write_table(path, names, columns):
    rows = "\n".join(" ".join("%.12e" % value for value in row) for row in zip(*columns))
    path.write_text(" time " + " ".join(names) + "\n" + rows + "\n")


def write_column(folder, residual=8.6e-9, code=11, cint=11.3e-12, settle=20e-6, vout_start=0.8,
                 other=None, step=1.0, scale=1.0, end=180e-6, middle=None):
    """One run of the column bench: code loaded at 65 us and released at
    70 us, then its neighbour loaded at 125 us and released at 130 us. The
    neighbour's residual differs from the kept code's by step LSB toward vcm,
    scale multiplies every vout slope, as a Cint smaller than its kit
    capacitors would, and middle puts a pin of the second load at mid-rail."""
    time = np.linspace(0, end, int(round(end / 10e-9)) + 1)
    vdd = np.full(time.size, 1.62)
    bias = 0.5 * (1 - np.exp(-np.clip(time - settle + 5e-6, 0, None) / 0.5e-6))
    bias[time < settle - 5e-6] = 0
    blind = np.full(time.size, BLIND)

    if other is None:
        other = code + 1 if residual > 0 else code - 1
    second = residual - (other - code) * step * 0.01 * BLIND
    vout = np.full(time.size, vout_start)
    for current, released, reset in ((residual, 70e-6, 119e-6), (second, 130e-6, np.inf)):
        integrating = (time >= released) & (time < reset)
        vout[integrating] -= scale * current * (time[integrating] - released) / cint

    pins = []
    for bit in (3, 2, 1, 0):
        level = np.where(time < 125e-6, (code >> bit) & 1, (other >> bit) & 1) * vdd
        if middle == bit:
            level[time >= 125e-6] = 0.5 * 1.62
        pins.append(level)
    write_table(folder / "column.txt", NAMES, [time, vout, vdd, vdd - bias, vdd - bias, blind] + pins)
    # eight kit units between x and vout, a wire capacitor beside them and a
    # compensation unit of the core, as an extraction of the whole column
    # names them
    names = ["c.xcolumn.x%d.c1" % unit for unit in range(8)] + ["c.xcolumn.cw0", "c.xcolumn.x30.c1"]
    values = [cint / 8] * 8 + [1e-12, 2e-12]
    nets = [("xcolumn.x", "vout", "c=")] * 8 + [("xcolumn.x", "vout", "1e-12"), ("xcolumn.xcore_xactive_gate", "vdd", "c=")]
    shown = "".join("%s:\n    model              = C\ncapacitance   %.9e\n" % pair for pair in zip(names, values))
    (folder / "capacitors.txt").write_text(shown)
    listing = "".join("  %d : %s %s %s %s\n" % (line, name, *pair) for line, (name, pair) in enumerate(zip(names, nets)))
    (folder / "listing.txt").write_text("\tFelsa column\n\n" + listing)


def test_column_residual_and_startup(tmp_path):
    # 8.6 nA on 11.3 pF against 1 % of 0.585 uA is +1.470 LSB
    write_column(tmp_path)
    code, printed = run_post("benches.column", tmp_path)
    assert code == 0
    assert float(printed["residual_lsb"]) == pytest.approx(8.6e-9 / 5.85e-9, rel=1e-3)
    assert float(printed["startup_us"]) == pytest.approx(15 + 0.5 * np.log(200), abs=0.05)
    assert int(printed["code_read"]) == 11
    assert int(printed["cint_units"]) == 8


def test_column_residual_sign(tmp_path):
    write_column(tmp_path, residual=-4.3e-9)
    code, printed = run_post("benches.column", tmp_path)
    assert code == 0
    assert float(printed["residual_lsb"]) == pytest.approx(-4.3e-9 / 5.85e-9, rel=1e-3)


@pytest.mark.parametrize("residual, other", [(2.0e-9, 12), (-2.0e-9, 10)])
@pytest.mark.parametrize("step", [1.0, 1.25])
def test_column_step_both_ways(tmp_path, residual, other, step):
    write_column(tmp_path, residual=residual, step=step)
    code, printed = run_post("benches.column", tmp_path)
    assert code == 0
    assert int(printed["neighbour_code"]) == other
    assert float(printed["step_ratio"]) == pytest.approx(step, rel=2e-3)
    # 2 nA over 46 us on 11.3 pF
    assert float(printed["kept_fall_mv"]) == pytest.approx(1e3 * residual * 46e-6 / 11.3e-12, rel=2e-3)
    second = residual - (other - 11) * step * 0.01 * BLIND
    assert float(printed["neighbour_fall_mv"]) == pytest.approx(1e3 * second * 46e-6 / 11.3e-12, rel=2e-3)


@pytest.mark.parametrize("scale, ratio", [(0.0, 0.0), (2.0, 2.0), (0.5, 0.5)])
def test_column_flat_or_scaled_vout_prints_a_failing_step(tmp_path, scale, ratio):
    # a CTIA stuck in reset, or a Cint off by a factor of 2, must print a figure
    write_column(tmp_path, residual=1.0e-9, scale=scale)
    code, printed = run_post("benches.column", tmp_path)
    assert code == 0
    assert float(printed["step_ratio"]) == pytest.approx(ratio, abs=2e-3)
    assert float(printed["residual_lsb"]) == pytest.approx(scale * 1.0e-9 / 5.85e-9, abs=1e-3)


def test_column_flat_vout_steps_down(tmp_path):
    write_column(tmp_path, residual=0.0, scale=0.0, other=10)
    code, printed = run_post("benches.column", tmp_path)
    assert code == 0
    assert float(printed["step_ratio"]) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("change", [{"code": 7}, {"residual": 200e-9}, {"settle": 185e-6},
                                    {"residual": 2e-9, "other": 10}, {"other": 13}, {"other": 11}])
def test_column_refuses(tmp_path, change):
    write_column(tmp_path, **change)
    code, printed = run_post("benches.column", tmp_path)
    assert code != 0 and "residual_lsb" not in printed


@pytest.mark.parametrize("listing", ["capacitors.txt", "listing.txt"])
def test_column_missing_capacitance_fails(tmp_path, listing):
    write_column(tmp_path)
    (tmp_path / listing).write_text("nothing here\n")
    code, _ = run_post("benches.column", tmp_path)
    assert code != 0


@pytest.mark.parametrize("damage", [{"end": 150e-6}, {"end": 177e-6}, {"middle": 2}, {"middle": 1}])
def test_column_unfinished_or_undecided_second_load_fails(tmp_path, damage):
    # a run cut short, or a second load left at mid-rail by a missing choice
    write_column(tmp_path, **damage)
    code, printed = run_post("benches.column", tmp_path)
    assert code != 0 and "step_ratio" not in printed


def test_column_garbled_record_fails(tmp_path):
    write_column(tmp_path)
    text = (tmp_path / "column.txt").read_text().split("\n")
    text[14000] = text[14000].replace("e-", "x-", 1)
    (tmp_path / "column.txt").write_text("\n".join(text))
    code, printed = run_post("benches.column", tmp_path)
    assert code != 0 and "step_ratio" not in printed
