# ----------------------------------------------------------------------------
# flow.py   trim register slack and routing after the stock flow
# ----------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from felsa.deck import ROOT, BenchError

SCRIPT    = ROOT / "flow" / "run.sh"
TOOLS     = ("bash", "make", "yosys", "openroad")
CORNERS   = ("slow", "fast")
CHECKS    = ("setup", "hold")
ROUTE_LOG = Path("logs/sky130hd/trim_register/base/5_2_route.log")
TIMEOUT   = 3600

SLACK   = re.compile(r"^slack (\S+) (\S+) (\S+)$", re.MULTILINE)
MISSING = re.compile(r"^Warning: There (?:is|are) \d+ .*$", re.MULTILINE)
ROUTED  = re.compile(r"\[INFO DRT-0198\] Complete detail routing")
DRC     = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", re.MULTILINE)
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations", re.MULTILINE)


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def read_slacks(text):
    """Slack in ns by (corner, check) from the final timing report."""
    warning = MISSING.search(text)
    if warning:
        raise BenchError("the final timing is incomplete: %s" % warning[0])
    slacks = {}
    for corner, check, value in SLACK.findall(text):
        if corner not in CORNERS or check not in CHECKS:
            raise BenchError("unexpected slack line for %s %s" % (corner, check))
        if (corner, check) in slacks:
            raise BenchError("two %s slacks at %s" % (check, corner))
        try:
            slack = float(value)
        except ValueError:
            raise BenchError("garbled %s slack at %s: %r" % (check, corner, value)) from None
        # an endless slack means the check found no path
        if not math.isfinite(slack) or abs(slack) >= 1e6:
            raise BenchError("no %s path timed at %s" % (check, corner))
        slacks[corner, check] = slack
    absent = ["%s %s" % (corner, check) for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if absent:
        raise BenchError("the final timing lacks %s" % ", ".join(absent))
    return slacks


def worst_slacks(slacks):
    """Worst setup and hold slack over the corners."""
    return {check: min(slacks[corner, check] for corner in CORNERS) for check in CHECKS}


def _last_count(pattern, text, what):
    found = pattern.findall(text)
    if not found:
        raise BenchError("the route log has no %s count" % what)
    try:
        return int(found[-1])
    except ValueError:
        raise BenchError("garbled %s count: %r" % (what, found[-1])) from None


def read_route(text):
    """Final detailed-routing violations plus antenna nets."""
    if not ROUTED.search(text):
        raise BenchError("the detailed router did not complete")
    return _last_count(DRC, text, "violation") + _last_count(ANTENNA, text, "antenna")


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def run_flow(work):
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError("%s not found" % ", ".join(missing))
    try:
        result = subprocess.run(["bash", str(SCRIPT), str(work)], capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError("the flow ran past %d s" % TIMEOUT) from None
    if result.returncode:
        raise BenchError("the flow failed:\n%s%s" % (result.stdout[-2000:], result.stderr[-2000:]))


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError("cannot read %s: %s" % (path, error)) from None


def main():
    folder = os.environ.get("SIGNOFF_DIR", "").strip()
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set; run the bench through signoff")
    work = Path(folder) / "flow"
    run_flow(work)

    worst = worst_slacks(read_slacks(read(work / "timing.rpt")))
    violations = read_route(read(work / ROUTE_LOG))

    print("setup_slack_ns = %.4f" % worst["setup"])
    print("hold_slack_ns = %.4f" % worst["hold"])
    print("route_violations = %d" % violations)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit("flow: %s" % error)
