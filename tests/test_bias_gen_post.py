# ----------------------------------------------------------------------------
# test_bias_gen_post.py   bias generator post script
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# currents at design, drain-source voltages well above the limit
CURRENTS = {"loop_active_tail_a": 1e-6, "loop_blind_tail_a": 1e-6, "ctia_tail_a": 8e-6,
            "ctia_source_a_a": 10e-6, "ctia_source_b_a": 10e-6}
VOLTAGES = {"loop_active_tail_vds_v": 0.47, "loop_blind_tail_vds_v": 0.47, "ctia_tail_vds_v": 0.21,
            "ctia_source_a_vds_v": 0.23, "ctia_source_b_vds_v": 0.23, "ctia_sink_a_vds_v": 0.15,
            "ctia_sink_b_vds_v": 0.16}


def run(folder, changes=None, drop=None):
    values = {**CURRENTS, **VOLTAGES, **(changes or {})}
    values.pop(drop, None)
    (folder / "run.log").write_text("".join("%s = %s\n" % (name, value) for name, value in values.items()))
    done = subprocess.run([sys.executable, "-m", "benches.bias_gen"], cwd=ROOT, capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    printed = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    return done.returncode, printed


def test_at_design(tmp_path):
    code, printed = run(tmp_path)
    assert code == 0
    assert float(printed["current_error_pct"]) == pytest.approx(0.0, abs=1e-9)
    assert float(printed["drain_vds_mv"]) == pytest.approx(150.0)
    assert int(printed["drain_vds_source"]) == 5


@pytest.mark.parametrize("first, second, worst, load", [(0.5e-6, 9e-6, -50.0, 0), (1.05e-6, 16e-6, 100.0, 2)])
def test_worst_current_either_sign(tmp_path, first, second, worst, load):
    # a halved loop tail against a doubled CTIA tail, and the other way round
    code, printed = run(tmp_path, {"loop_active_tail_a": first, "ctia_tail_a": second})
    assert code == 0
    assert float(printed["current_error_pct"]) == pytest.approx(worst)
    assert int(printed["current_error_load"]) == load


@pytest.mark.parametrize("low, source", [("ctia_source_b_vds_v", 4), ("loop_blind_tail_vds_v", 1)])
def test_smallest_drain_voltage(tmp_path, low, source):
    code, printed = run(tmp_path, {low: 0.05})
    assert code == 0
    assert float(printed["drain_vds_mv"]) == pytest.approx(50.0)
    assert int(printed["drain_vds_source"]) == source


@pytest.mark.parametrize("changes, drop", [({}, "ctia_tail_a"), ({}, "ctia_sink_b_vds_v"),
                                           ({"ctia_tail_a": "garbled"}, None)])
def test_missing_or_garbled_fails(tmp_path, changes, drop):
    code, printed = run(tmp_path, changes, drop)
    assert code != 0 and "current_error_pct" not in printed
