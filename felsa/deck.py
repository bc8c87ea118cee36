# ----------------------------------------------------------------------------
# deck.py   command bench decks and ngspice runs
# ----------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

ROOT          = Path(__file__).resolve().parent.parent
LIBRARY_CELLS = ("bias_gen", "skim_core", "ctia")
ERRORS        = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such (vector|command)|is not a valid .* line|undefined parameter|unable to open|can't evaluate|"
    r"too (few|many) parameters for subcircuit|warning from checkvalid|doanalyses:|cannot (open|find)",
    re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    """A bench that can't give its figure."""


def _variable(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError("%s is not set; run the bench through signoff" % name)
    return value


def signoff_environment():
    """Run folder, header, netlist and corner handed over by signoff."""
    folder = Path(_variable("SIGNOFF_DIR"))
    header = Path(_variable("SIGNOFF_HEADER"))
    netlist = Path(_variable("SIGNOFF_NETLIST"))
    for path in (folder, header, netlist):
        if not path.exists():
            raise BenchError("%s does not exist" % path)
    try:
        vdd = float(_variable("SIGNOFF_VDD"))
        temp = float(_variable("SIGNOFF_TEMP"))
        seed = os.environ.get("SIGNOFF_SEED", "").strip()
        seed = int(seed) if seed else None
    except ValueError as error:
        raise BenchError("signoff's corner settings are garbled: %s" % error) from error
    return {"folder": folder, "header": header, "netlist": netlist, "vdd": vdd, "temp": temp, "seed": seed}


def startup():
    """Lines of signoff's ngspice start-up file, which the shared library
    does not read by itself."""
    path = Path(_variable("SPICE_USERINIT_DIR")) / ".spiceinit"
    try:
        return [line.strip() for line in path.read_text().split("\n") if line.strip() and not line.startswith("*")]
    except OSError as error:
        raise BenchError("cannot read ngspice's start-up file: %s" % error) from error


def column_netlist(path=ROOT / "cells" / "felsa_column.spice"):
    """The top level without its library cells, which signoff's netlist holds,
    and with every other include made absolute."""
    lines = []
    for line in Path(path).read_text().split("\n"):
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        target = (Path(path).parent / match[1]).resolve()
        if target.stem in LIBRARY_CELLS:
            continue
        if not target.exists():
            raise BenchError("%s includes %s, which does not exist (make netlist builds the register)" % (path, target))
        lines.append('.include "%s"' % target)
    return "\n".join(lines)


def compose(title, body, environment, column="felsa_column", nodesets=False):
    """A whole deck: signoff's header and cells, the bench references, the
    column as felsa_column (register included) or column_op, with or without
    the Newton start of column_op, and the body."""
    if column == "felsa_column":
        circuit = column_netlist()
    elif column == "column_op":
        circuit = '.include "%s"' % (ROOT / "benches" / "column_op.spice")
        if nodesets:
            circuit += '\n.include "%s"' % (ROOT / "benches" / "column_op_nodesets.spice")
    else:
        raise BenchError("no column netlist named %s" % column)
    return "\n".join([
        title,
        '.include "%s"' % environment["header"],
        '.include "%s"' % environment["netlist"],
        '.include "%s"' % (ROOT / "benches" / "environment.spice"),
        circuit,
        "",
        body.strip(),
        ".end",
        "",
    ])


def errors(text):
    return [line.strip() for line in text.split("\n") if ERRORS.search(line)]


def run(deck, name, environment, outputs=(), minutes=30):
    """Run a deck in batch mode in the run folder. Returns the log text."""
    folder = environment["folder"]
    path = folder / (name + ".sp")
    log = folder / (name + ".log")
    path.write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes)
    except subprocess.TimeoutExpired as error:
        raise BenchError("ngspice ran out of time on %s" % path) from error
    text = done.stdout + done.stderr
    log.write_text(text)

    found = errors(text)
    if done.returncode != 0 or found:
        raise BenchError("ngspice failed on %s (exit %d): %s" % (path, done.returncode, "; ".join(found[:3]) or "see log"))
    missing = [output for output in outputs if not (folder / output).is_file() or not (folder / output).stat().st_size]
    if missing:
        raise BenchError("ngspice wrote no %s; see %s" % (", ".join(missing), log))
    return text
