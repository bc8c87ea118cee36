# ----------------------------------------------------------------------------
# logic.py   gate-level trim register in Icarus
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from felsa.deck import ROOT, BenchError

NETLIST  = ROOT / "build" / "trim_register.v"
SOURCES  = (ROOT / "benches" / "logic_tb.sv", ROOT / "benches" / "trim_reference.sv")
MODELS   = ("primitives.v", "sky130_fd_sc_hd.v")
TIME_OUT = 600

# FUNCTIONAL picks the kit's models without specify blocks, and UNIT_DELAY
# gives every flop a 1 ns clock-to-output delay, without which the skewed
# chain could not show a hold race.
DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")

COUNTS = ("register_checks", "register_mismatches", "chain_checks", "chain_mismatches",
          "directed_checks", "directed_mismatches", "unknown_checks", "unknown_outputs")
TIMES  = ("skew_ns", "clock_to_output_ns")
LINE   = re.compile(r"summary (\w+) = (\S+)$")


def parse_summary(text):
    """The testbench's summary lines as {name: number}; every count and
    time once, closed by its end line."""
    summary = {}
    closed = False
    for line in text.split("\n"):
        line = line.strip()
        if not line.startswith("summary"):
            continue
        if line == "summary end":
            closed = True
            continue
        match = LINE.match(line)
        if not match or match[1] not in COUNTS + TIMES:
            raise ValueError("garbled summary line: %r" % line)
        name, value = match[1], match[2]
        if name in summary:
            raise ValueError("summary gives %s twice" % name)
        try:
            summary[name] = int(value) if name in COUNTS else float(value)
        except ValueError as error:
            raise ValueError("garbled summary line: %r" % line) from error
        if summary[name] < 0:
            raise ValueError("negative summary figure: %r" % line)
    missing = [name for name in COUNTS + TIMES if name not in summary]
    if missing:
        raise ValueError("summary lacks %s" % ", ".join(missing))
    if not closed:
        raise ValueError("summary has no end line; the testbench did not finish")
    return summary


def figures(summary):
    """The bench's printed figures from a parsed summary."""
    for name in ("register_checks", "chain_checks", "directed_checks", "unknown_checks"):
        if summary[name] == 0:
            raise ValueError("the testbench made no %s" % name.replace("_", " "))
    if summary["skew_ns"] <= summary["clock_to_output_ns"]:
        raise ValueError("a clock skew of %g ns does not exceed the clock-to-output delay of %g ns"
                         % (summary["skew_ns"], summary["clock_to_output_ns"]))
    failures = summary["register_mismatches"] + summary["chain_mismatches"] + summary["directed_mismatches"]
    checks = summary["register_checks"] + summary["chain_checks"] + summary["directed_checks"]
    return {
        "failures":            failures,
        "unknown_outputs":     summary["unknown_outputs"],
        "checks":              checks,
        "register_mismatches": summary["register_mismatches"],
        "chain_mismatches":    summary["chain_mismatches"],
        "directed_mismatches": summary["directed_mismatches"],
        "unknown_checks":      summary["unknown_checks"],
        "skew_ns":             summary["skew_ns"],
        "clock_to_output_ns":  summary["clock_to_output_ns"],
    }


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError("%s is not on PATH" % name)
    return path


def execute(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIME_OUT)
    except subprocess.TimeoutExpired as error:
        raise BenchError("%s timed out after %d s" % (Path(command[0]).name, TIME_OUT)) from error
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().split("\n")[-15:])
        raise BenchError("%s failed (exit %d), see %s:\n%s" % (Path(command[0]).name, result.returncode, log, tail))
    return result.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR", "").strip()
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set; run the bench through signoff")
    folder = Path(folder)
    if not folder.is_dir():
        raise BenchError("%s does not exist" % folder)

    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    inputs = [*SOURCES, NETLIST, *(models / name for name in MODELS)]
    for path in inputs:
        if not path.is_file():
            hint = " (make netlist builds it)" if path == NETLIST else ""
            raise BenchError("%s is missing%s" % (path, hint))

    # compile and run
    iverilog, vvp = tool("iverilog"), tool("vvp")
    execute([iverilog, "-g2012", *DEFINES, "-o", "logic.vvp", *map(str, inputs)], folder, "compile.log")
    output = execute([vvp, "-n", "logic.vvp"], folder, "logic.log")

    try:
        printed = figures(parse_summary(output))
    except ValueError as error:
        raise BenchError("%s (see logic.log)" % error) from error
    for name, value in printed.items():
        print("%s = %s" % (name, value if isinstance(value, int) else "%.3f" % value))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit("logic: %s" % error)
