# ----------------------------------------------------------------------------
# test_recovery_post.py   row-switch recovery post script
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TIME = np.arange(0.0, 160.5e-6, 0.25e-6)


def recovery(tau_act=0.25e-6, tau_blind=0.25e-6, kick=0.3, end=160e-6):
    """Both biases at 0.5 V, kicked at each return to a good row and
    settling with the given time constants."""
    time = TIME[TIME <= end]
    table = {}
    for loop, tau in (("act", tau_act), ("blind", tau_blind)):
        bias = np.full(time.shape, 0.5)
        for switch, sign in ((70e-6, -1), (130e-6, 1)):
            after = time >= switch
            bias[after] += sign * kick * np.exp(-(time[after] - switch) / tau)
        table[loop] = bias
    return time, table


def run(folder, time, table, names=("bias_act", "bias_blind")):
    lines = ["time " + " ".join(names)]
    columns = [table["act"], table["blind"]][:len(names)]
    lines += [" ".join("%.9e" % value for value in row) for row in zip(time, *columns)]
    (folder / "recovery.txt").write_text("\n".join(lines) + "\n")
    done = subprocess.run([sys.executable, "-m", "benches.recovery"], cwd=ROOT, capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    printed = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    return done.returncode, printed


def test_fast_loops(tmp_path):
    code, printed = run(tmp_path, *recovery())
    assert code == 0
    assert abs(float(printed["bias_error_mv"])) < 1e-3


@pytest.mark.parametrize("loop, row, sign", [("act", "short", 1), ("blind", "open", -1)])
def test_slow_loop_gives_worst_with_sign(tmp_path, loop, row, sign):
    # a 2 us loop is 0.3 V exp(-2.5) = 24.6 mV off 5 us after the switch
    time, table = recovery(**{"tau_%s" % loop: 2e-6})
    code, printed = run(tmp_path, time, table)
    assert code == 0
    expected = sign * 300.0 * np.exp(-2.5)
    assert float(printed["%s_%s_error_mv" % (row, loop)]) == pytest.approx(expected, rel=1e-3)
    worst = float(printed["bias_error_mv"])
    assert abs(worst) == pytest.approx(300.0 * np.exp(-2.5), rel=1e-3)


def test_settling_after_the_reading(tmp_path):
    # a 2 us loop kicked by 0.3 V is outside 2.5 mV until 2 us ln(120) = 9.58 us,
    # and its worst error from 5 us on is the one at 5 us
    time, table = recovery(tau_act=2e-6)
    code, printed = run(tmp_path, time, table)
    assert code == 0
    assert float(printed["open_act_within_us"]) == pytest.approx(9.75)
    assert float(printed["short_act_worst_after_mv"]) == pytest.approx(300.0 * np.exp(-2.5), rel=1e-3)
    assert float(printed["open_blind_within_us"]) == pytest.approx(1.25)


def test_undisturbed_line_fails(tmp_path):
    # a row switch that never reached the line reads as no error at all
    code, printed = run(tmp_path, *recovery(kick=0.0))
    assert code != 0 and "bias_error_mv" not in printed


def test_short_or_incomplete_table_fails(tmp_path):
    code, printed = run(tmp_path, *recovery(end=150e-6))
    assert code != 0 and "bias_error_mv" not in printed
    code, printed = run(tmp_path, *recovery(), names=("bias_act",))
    assert code != 0 and "bias_error_mv" not in printed
