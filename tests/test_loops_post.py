# ----------------------------------------------------------------------------
# test_loops_post.py   loops bench post script on synthetic probe runs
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


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "benches.loops"], cwd=ROOT, capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))


def test_margins_of_both_loops(tmp_path):
    # 51.9 deg at 7.86 kHz for the active loop, about 90 deg at 1 MHz for the blind one
    write_runs(tmp_path, "act", two_pole(1e3, 10.0, 1e4))
    write_runs(tmp_path, "blind", two_pole(1e4, 100.0, 1e12))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert float(printed["pm_active_deg"]) == pytest.approx(51.9, abs=0.3)
    assert float(printed["fu_active_khz"]) == pytest.approx(7.862, rel=0.01)
    assert float(printed["pm_blind_deg"]) == pytest.approx(90, abs=0.5)
    assert float(printed["fu_blind_khz"]) == pytest.approx(1000, rel=0.01)


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, "act", two_pole(1e3, 10.0, 1e4))
    assert run_post(tmp_path).returncode != 0


def test_positive_feedback_fails(tmp_path):
    write_runs(tmp_path, "act", -two_pole(1e3, 10.0, 1e4))
    write_runs(tmp_path, "blind", two_pole(1e4, 100.0, 1e12))
    assert run_post(tmp_path).returncode != 0
