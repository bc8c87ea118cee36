# ----------------------------------------------------------------------------
# test_flow.py   flow bench timing and route report readers
# ----------------------------------------------------------------------------
import pytest

from benches.flow import read_route, read_slacks, worst_slacks
from felsa.deck import BenchError

TIMING = """OpenROAD 26Q2
[INFO ORD-0030] Using 3 thread(s).
slack slow setup 478.3106
slack slow hold 0.9370
Startpoint: trim_load (input port clocked by trim_clk)
          478.311   slack (MET)
OpenROAD 26Q2
slack fast setup 489.1020
slack fast hold 0.2556
"""

ROUTE = """[INFO DRT-0195] Start detail routing.
    Completing 100% with 3 violations.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
[INFO GRT-0012] Found 4 antenna violations.
[INFO ANT-0002] Found 5 net violations.
[INFO ANT-0001] Found 6 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""


def slack_lines(slow_setup, fast_setup, slow_hold, fast_hold):
    return "\n".join(["slack slow setup %g" % slow_setup, "slack slow hold %g" % slow_hold,
                      "slack fast setup %g" % fast_setup, "slack fast hold %g" % fast_hold]) + "\n"


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def test_known_slacks():
    slacks = read_slacks(TIMING)
    assert slacks["slow", "setup"] == pytest.approx(478.3106)
    assert slacks["fast", "hold"] == pytest.approx(0.2556)
    assert worst_slacks(slacks) == pytest.approx({"setup": 478.3106, "hold": 0.2556})


@pytest.mark.parametrize("slow, fast", [(1.5, -0.25), (-0.25, 1.5)])
def test_worst_corner_either_order(slow, fast):
    worst = worst_slacks(read_slacks(slack_lines(slow, fast, slow, fast)))
    assert worst == {"setup": -0.25, "hold": -0.25}


def test_checks_kept_apart():
    worst = worst_slacks(read_slacks(slack_lines(400, 480, 0.3, 0.9)))
    assert worst == {"setup": 400, "hold": 0.3}


@pytest.mark.parametrize("text", [
    "",
    TIMING.replace("slack fast hold 0.2556\n", ""),
    TIMING.replace("0.9370", "nan"),
    TIMING.replace("0.9370", "--"),
    TIMING.replace("478.3106", "1000000000000000019884624838656.0000"),
    TIMING + "slack fast hold 0.3\n",
    TIMING + "slack typical setup 1.0\n",
    TIMING + "Warning: There are 5 unconstrained endpoints.\n",
])
def test_timing_garbled(text):
    with pytest.raises(BenchError):
        read_slacks(text)


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def test_known_route():
    assert read_route(ROUTE) == 3


@pytest.mark.parametrize("text", [
    "",
    ROUTE.replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    ROUTE.replace("[INFO DRT-0199]", "[INFO DRT-0000]"),
    ROUTE.replace("[INFO ANT-0002]", "[INFO ANT-0000]"),
    ROUTE.replace("= 2.", "= two."),
])
def test_route_garbled(text):
    with pytest.raises(BenchError):
        read_route(text)
