# ----------------------------------------------------------------------------
# test_run_profile.py   simulation time read from signoff's run folders
# ----------------------------------------------------------------------------
import json
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import run_profile as timing  # noqa: E402


def run_folder(path, start, seconds):
    path.mkdir(parents=True)
    for name, moment in (("cells.spice", start), ("run.log", start + seconds / 2), ("post.log", start + seconds)):
        (path / name).write_text("x")
        os.utime(path / name, (moment, moment))


def signoff_folder(root):
    folder = root / "felsa"
    run_folder(folder / "spec" / "dac" / "tt_temp_27.0", 1000, 60)
    run_folder(folder / "spec" / "dac" / "ss_temp_27.0", 1000, 180)
    run_folder(folder / "spec" / "column" / "tt", 1000, 600)
    run_folder(folder / "faults" / "ctia_reset_tied_high" / "run" / "spec" / "column" / "ss", 5000, 300)
    (folder / "report.json").write_text(json.dumps({
        "verdict": "PASS",
        "checks": {"spec": {"seconds": 900.0, "items": []},
                   "faults": {"seconds": 320.0, "items": [{"name": "ctia_reset_tied_high", "status": "pass"}]}}}))
    return folder


def test_bench_runs_add_up(tmp_path):
    benches = timing.bench_runs(signoff_folder(tmp_path) / "spec")
    assert sorted(benches) == ["column", "dac"]
    assert sorted(benches["dac"]) == pytest.approx([60, 180])
    assert benches["column"] == pytest.approx([600])


def test_profile_sorts_benches_and_lists_faults(tmp_path):
    lines = timing.configuration(signoff_folder(tmp_path))
    assert lines[0] == "felsa: PASS"
    benches = [line.split()[0] for line in lines if line.strip().startswith(("column", "dac"))]
    assert benches == ["column", "dac"]
    dac = next(line for line in lines if line.strip().startswith("dac"))
    assert dac.split()[1:] == ["2", "4.0", "3.0"]
    fault = next(line for line in lines if "ctia_reset_tied_high" in line)
    assert fault.split()[2:] == ["5.0", "1", "pass"]


def test_profile_without_a_report_fails(tmp_path):
    folder = signoff_folder(tmp_path)
    (folder / "report.json").write_text("{not json")
    with pytest.raises(ValueError):
        timing.configuration(folder)
    (folder / "report.json").unlink()
    with pytest.raises(ValueError):
        timing.configuration(folder)


def test_empty_run_folder_fails(tmp_path):
    (tmp_path / "spec" / "dac" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError):
        timing.bench_runs(tmp_path / "spec")
