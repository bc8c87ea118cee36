# ----------------------------------------------------------------------------
# test_logic.py   Icarus testbench summary and logic figures
# ----------------------------------------------------------------------------
import pytest

from benches import logic
from felsa.deck import BenchError

SUMMARY = """\
VCD info: nothing dumped
mismatch at 2750.0 ns: second {code, trim_sdo} = 01100, expected 00110
summary register_checks = 1000
summary register_mismatches = 3
summary chain_checks = 1000
summary chain_mismatches = 5
summary directed_checks = 40
summary directed_mismatches = 7
summary unknown_checks = 1002
summary unknown_outputs = 2
summary skew_ns = 5.000
summary clock_to_output_ns = 1.000
summary end
logic_tb.sv:208: $finish called at 6644000000 (1ps)
"""


def replaced(old, new):
    assert old in SUMMARY
    return SUMMARY.replace(old, new)


def test_known_answer():
    printed = logic.figures(logic.parse_summary(SUMMARY))
    assert printed["failures"] == 15
    assert printed["unknown_outputs"] == 2
    assert printed["checks"] == 2040
    assert printed["chain_mismatches"] == 5
    assert printed["skew_ns"] == pytest.approx(5.0)
    assert printed["clock_to_output_ns"] == pytest.approx(1.0)


def test_clean_run_prints_zeros():
    text = SUMMARY
    for name in ("register_mismatches = 3", "chain_mismatches = 5", "directed_mismatches = 7", "unknown_outputs = 2"):
        text = text.replace(name, name[:-1] + "0")
    printed = logic.figures(logic.parse_summary(text))
    assert printed["failures"] == 0
    assert printed["unknown_outputs"] == 0


@pytest.mark.parametrize("text", [
    "",
    replaced("summary chain_mismatches = 5\n", ""),
    replaced("summary end\n", ""),
    replaced("unknown_outputs = 2", "unknown_outputs = two"),
    replaced("unknown_outputs = 2", "unknown_outputs = 2.5"),
    replaced("register_mismatches = 3", "register_mismatches = -3"),
    replaced("summary skew_ns = 5.000", "summary skew_ns 5.000"),
    replaced("summary end", "summary mystery = 1\nsummary end"),
    replaced("summary end", "summary chain_mismatches = 0\nsummary end"),
])
def test_garbled_or_missing_summary_fails(text):
    with pytest.raises(ValueError):
        logic.parse_summary(text)


@pytest.mark.parametrize("old, new", [
    ("skew_ns = 5.000", "skew_ns = 1.000"),
    ("clock_to_output_ns = 1.000", "clock_to_output_ns = 6.000"),
    ("chain_checks = 1000", "chain_checks = 0"),
    ("unknown_checks = 1002", "unknown_checks = 0"),
])
def test_run_that_proves_nothing_fails(old, new):
    with pytest.raises(ValueError):
        logic.figures(logic.parse_summary(replaced(old, new)))


def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_DIR"):
        logic.main()


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "NETLIST", tmp_path / "trim_register.v")
    with pytest.raises(BenchError, match="make netlist"):
        logic.main()


def test_missing_simulator_fails(monkeypatch, tmp_path):
    netlist = tmp_path / "trim_register.v"
    netlist.write_text("module trim_register; endmodule\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "NETLIST", netlist)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="not on PATH"):
        logic.main()


def test_compile_error_fails(monkeypatch, tmp_path):
    netlist = tmp_path / "trim_register.v"
    netlist.write_text("module trim_register(\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "NETLIST", netlist)
    with pytest.raises(BenchError, match="iverilog failed"):
        logic.main()
    assert (tmp_path / "compile.log").exists()
