# ----------------------------------------------------------------------------
# test_loops_post.py   loops bench post script on synthetic runs
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from probes import two_pole_loop, write_probe_tables

ROOT = Path(__file__).resolve().parents[1]
FREQ = np.logspace(0, 7, 701)


def two_pole(dc_gain, pole1, pole2):
    return two_pole_loop(FREQ, dc_gain, pole1, pole2)


def write_runs(folder, node, gain, output_impedance=2e3, load_admittance=1e-6):
    loop = "active" if node == "act" else node
    paths = [folder / ("loop_%s_%s.txt" % (loop, kind)) for kind in ("voltage", "current")]
    write_probe_tables(paths, FREQ, gain, "v(sense_%s)" % node, "i(vprobe_%s)" % node,
                       output_impedance, load_admittance)


# OTA nets at the operating point, different in every place
NETS = {"tail_active_v": 0.45, "mirror_active_v": 0.90, "gate_active_v": 0.69,
        "tail_blind_v": 0.47, "mirror_blind_v": 0.95, "gate_blind_v": 0.73}


def write_nets(folder, nets=NETS):
    (folder / "run.log").write_text("".join("%s = %s\n" % item for item in nets.items()))


def write_all(folder):
    write_nets(folder)
    write_runs(folder, "act", two_pole(1e3, 10.0, 1e4))
    write_runs(folder, "blind", two_pole(1e4, 100.0, 1e12))


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "benches.loops"], cwd=ROOT, capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))


def test_margins_of_both_loops(tmp_path):
    # 51.9 deg at 7.86 kHz for the active loop, about 90 deg at 1 MHz for the blind one
    write_all(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert float(printed["pm_active_deg"]) == pytest.approx(51.9, abs=0.3)
    assert float(printed["fu_active_khz"]) == pytest.approx(7.862, rel=0.01)
    assert float(printed["pm_blind_deg"]) == pytest.approx(90, abs=0.5)
    assert float(printed["fu_blind_khz"]) == pytest.approx(1000, rel=0.01)


def test_missing_run_fails(tmp_path):
    write_nets(tmp_path)
    write_runs(tmp_path, "act", two_pole(1e3, 10.0, 1e4))
    assert run_post(tmp_path).returncode != 0


def test_positive_feedback_fails(tmp_path):
    write_nets(tmp_path)
    write_runs(tmp_path, "act", -two_pole(1e3, 10.0, 1e4))
    write_runs(tmp_path, "blind", two_pole(1e4, 100.0, 1e12))
    assert run_post(tmp_path).returncode != 0


def test_headroom_from_node_voltages(tmp_path):
    # drain less tail less the 0.1 V allowance, diode side on the mirror
    write_all(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert float(printed["headroom_diode_active_v"]) == pytest.approx(0.35)
    assert float(printed["headroom_output_active_v"]) == pytest.approx(0.14)
    assert float(printed["headroom_diode_blind_v"]) == pytest.approx(0.38)
    assert float(printed["headroom_output_blind_v"]) == pytest.approx(0.16)


def test_headroom_reads_the_last_value(tmp_path):
    write_all(tmp_path)
    with open(tmp_path / "run.log", "a") as log:
        log.write("gate_blind_v = 0.83\n")
    done = run_post(tmp_path)
    printed = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert float(printed["headroom_output_blind_v"]) == pytest.approx(0.26)


@pytest.mark.parametrize("damage", [{"tail_blind_v": None}, {"gate_active_v": "garbled"}, {"mirror_blind_v": "nan"}])
def test_headroom_refuses_a_missing_or_garbled_net(tmp_path, damage):
    write_all(tmp_path)
    nets = {name: value for name, value in {**NETS, **damage}.items() if value is not None}
    write_nets(tmp_path, nets)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "headroom_" not in done.stdout
