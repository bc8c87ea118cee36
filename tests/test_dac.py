# ----------------------------------------------------------------------------
# test_dac.py   trim DAC figures on DACs with known answers
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from felsa.dac import applied_codes, dac_figures

ROOT = Path(__file__).resolve().parents[1]
CODES = np.arange(16)


def skim_of(legs, main=0.92, blind=2e-6):
    """Skimmed current of a DAC whose legs carry the given mirror units."""
    bits = (CODES[:, None] >> np.arange(4)) & 1
    return blind * (main + 0.01 * bits @ np.asarray(legs, dtype=float))


def test_ideal_dac():
    figures = dac_figures(CODES, skim_of([1, 2, 4, 8]), np.full(16, 2e-6))
    assert figures["lsb_pct"] == pytest.approx(1.0)
    assert figures["dnl_max_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["monotonic"] == 1
    assert np.allclose(figures["leg_units"], [1, 2, 4, 8])


def test_half_lsb_is_not_one():
    figures = dac_figures(CODES, skim_of([0.5, 1, 2, 4]), np.full(16, 2e-6))
    assert figures["lsb_pct"] == pytest.approx(0.5)


def test_narrow_bin_legs():
    # legs of 0.86, 1.92, 3.90 and 7.91 units: LSB 14.59/15 % and the largest
    # step, 7 to 8, of 7.91 - 6.68 = 1.23 units, or +0.2646 LSB
    figures = dac_figures(CODES, skim_of([0.86, 1.92, 3.90, 7.91]), np.full(16, 2e-6))
    assert figures["lsb_pct"] == pytest.approx(14.59 / 15)
    assert figures["dnl_max_lsb"] == pytest.approx(1.23 / (14.59 / 15) - 1, rel=1e-6)
    assert np.allclose(figures["leg_units"], [0.86, 1.92, 3.90, 7.91])


@pytest.mark.parametrize("legs, worst", [
    ([1, 2, 4, 7.7], 1 - 0.7 / (14.7 / 15)),   # light MSB, narrow step at 7 to 8
    ([1, 2, 4, 8.4], 1.4 / (15.4 / 15) - 1),   # heavy MSB, wide step at 7 to 8
    ([1.2, 2, 4, 8], 1 - 0.8 / (15.2 / 15)),   # narrow steps outweigh wide ones
    ([0.8, 2, 4, 8], 1.2 / (14.8 / 15) - 1),   # wide steps outweigh narrow ones
])
def test_worst_dnl_either_sign(legs, worst):
    figures = dac_figures(CODES, skim_of(legs), np.full(16, 2e-6))
    assert figures["dnl_max_lsb"] == pytest.approx(worst, rel=1e-6)


def test_non_monotonic():
    figures = dac_figures(CODES, skim_of([1, 2, 4, 6.5]), np.full(16, 2e-6))
    assert figures["monotonic"] == 0
    assert figures["dnl_max_lsb"] > 1


def test_order_and_blind_current():
    # shuffled steps, and a blind current that differs at each step
    rng = np.random.default_rng(3)
    order = rng.permutation(16)
    blind = np.linspace(1e-6, 3e-6, 16)
    skim = blind * (0.92 + 0.01 * CODES)
    figures = dac_figures(CODES[order], skim[order], blind[order])
    assert figures["lsb_pct"] == pytest.approx(1.0)
    assert figures["dnl_max_lsb"] == pytest.approx(0, abs=1e-9)


def test_falling_skim_fails():
    with pytest.raises(ValueError):
        dac_figures(CODES, skim_of([-1, -2, -4, -8]), np.full(16, 2e-6))


@pytest.mark.parametrize("codes", [CODES[:-1], np.r_[CODES[:-1], 3], np.r_[CODES[1:], 16]])
def test_missing_or_repeated_code(codes):
    with pytest.raises(ValueError):
        dac_figures(codes, np.ones(len(codes)), np.ones(len(codes)))


def test_garbled_currents():
    skim = skim_of([1, 2, 4, 8])
    with pytest.raises(ValueError):
        dac_figures(CODES, np.where(CODES == 5, np.nan, skim), np.full(16, 2e-6))
    with pytest.raises(ValueError):
        dac_figures(CODES, skim, np.zeros(16))


def test_applied_codes():
    supply = np.full(3, 1.8)
    levels = [[1.8, 0, 0, 0], [0, 1.79, 0.01, 1.8], [1.8, 1.8, 1.8, 1.8]]
    assert applied_codes(levels, supply).tolist() == [8, 5, 15]


@pytest.mark.parametrize("levels", [[[0.9, 0, 0, 0]], [[1.8, 0, 0]], [[np.nan, 0, 0, 0]]])
def test_applied_codes_rejects(levels):
    with pytest.raises(ValueError):
        applied_codes(levels, np.full(1, 1.8))


def write_bench_table(path, skim, blind=2e-6, pins=None):
    bits = (CODES[:, None] >> np.arange(3, -1, -1)) & 1
    pins = 1.8 * bits if pins is None else pins
    lines = [" n code v(vdd) v(code3) v(code2) v(code1) v(code0)"
             " i(v.xbol.vactive) i(v.xbol.vblind) i(vx)"]
    for code in CODES:
        row = [0, code, 1.8, *pins[code], blind, blind, blind - skim[code]]
        lines.append(" ".join("%.10e" % value for value in row))
    path.write_text("\n".join(lines) + "\n")


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "benches.dac"], cwd=ROOT, capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))


def test_bench_post_prints_figures(tmp_path):
    write_bench_table(tmp_path / "dac.txt", skim_of([1, 2, 4, 8.4]))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert float(printed["lsb_pct"]) == pytest.approx(15.4 / 15, rel=1e-4)
    assert float(printed["leg3_units"]) == pytest.approx(8.4, rel=1e-4)
    assert printed["code_step9"] == "9"


def test_bench_post_fails_without_table(tmp_path):
    assert run_post(tmp_path).returncode != 0


def test_bench_post_fails_on_wrong_code(tmp_path):
    bits = (CODES[:, None] >> np.arange(3, -1, -1)) & 1
    pins = 1.8 * bits
    pins[5] = pins[4]
    write_bench_table(tmp_path / "dac.txt", skim_of([1, 2, 4, 8]), pins=pins)
    assert run_post(tmp_path).returncode != 0


def spice_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for line in path.read_text().split("\n"):
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def circuit_nets(paths):
    """Nets and instances of every subcircuit in the files, with the top level
    under the name None."""
    circuits = {None: (set(), {})}
    name = None
    control = False
    for path in paths:
        for line in spice_lines(path):
            words = [word for word in line.lower().split() if "=" not in word]
            if words[0] in (".control", ".endc"):
                control = words[0] == ".control"
            elif control:
                continue
            elif words[0] == ".subckt":
                name = words[1]
                circuits[name] = (set(words[2:]), {})
            elif words[0] == ".ends":
                name = None
            elif words[0][0] == "x":
                circuits[name][0].update(words[1:-1])
                circuits[name][1][words[0]] = words[-1]
            elif words[0][0] in "rclvi":
                circuits[name][0].update(words[1:3])
    return circuits


DRAWN = {"skim_core", "ctia", "bias_gen"}


def nets_below(circuits, circuit, prefix=""):
    """Every net of a circuit and of the circuits below it, named as an
    extraction names them, the levels joined by underscores."""
    nets = {prefix + net for net in circuits[circuit][0]}
    for instance, child in circuits[circuit][1].items():
        if child in circuits:
            nets |= nets_below(circuits, child, prefix + instance + "_")
    return nets


def test_nodesets_name_schematic_nets():
    # A nodeset on a net that is gone is dropped with a warning, and every
    # operating point falls back to gmin stepping again. A net inside a drawn
    # block may also be named as the block's extraction names it.
    starts = ROOT / "benches" / "column_op_nodesets.spice"
    nodesets = re.findall(r"v\(([^)]+)\)", " ".join(
        line for line in spice_lines(starts) if line.lower().startswith(".nodeset")))
    assert nodesets
    for deck in ("dac.sp", "residual.sp"):
        assert "column_op_nodesets.spice" in (ROOT / "benches" / deck).read_text()
        sources = [ROOT / "benches" / "environment.spice", ROOT / "benches" / "column_op.spice",
                   *sorted((ROOT / "cells").glob("*.spice")), ROOT / "benches" / deck]
        circuits = circuit_nets(sources)
        for name in nodesets:
            *path, net = name.lower().split(".")
            circuit = None
            for instance in path:
                circuit = circuits[circuit][1][instance]
            if circuit in DRAWN:
                assert net in nets_below(circuits, circuit), (deck, name)
            else:
                assert net in circuits[circuit][0], (deck, name)


def test_nodesets_reach_the_extracted_ctia():
    # The CTIA's amplifier nets are named both ways, or the extracted CTIA
    # loses its nodeset.
    starts = (ROOT / "benches" / "column_op_nodesets.spice").read_text().lower()
    for name in re.findall(r"v\((xcolumn\.xctia\.xota\.[a-z_]+)\)", starts):
        assert "v(%s)" % name.replace("xctia.xota.", "xctia.xota_") in starts
