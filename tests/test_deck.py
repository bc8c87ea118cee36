# ----------------------------------------------------------------------------
# test_deck.py   command bench decks, batch and shared ngspice runs
# ----------------------------------------------------------------------------
import math

import pytest

from felsa.deck import BenchError, column_netlist, compose, errors, run, signoff_environment
from felsa.libngspice import Simulator

RC = """RC step from an external source
Vin  drive 0 dc 0 external
R1   drive out 1k
C1   out 0 1n
Vbrk step 0 pwl(0 0 1u 0 1.005u 0)
Rbrk step 0 1meg
.save v(out)
.tran 10n 5u 0 20n
.end
"""


def test_column_netlist(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "register.spice").write_text("* register\n")
    top = tmp_path / "cells" / "top.spice"
    top.write_text(".include bias_gen.spice\n.include 'ctia.spice'\n.include ../build/register.spice\n.subckt top a\n.ends\n")
    text = column_netlist(top)
    assert "bias_gen" not in text and "ctia" not in text
    assert '.include "%s"' % (tmp_path / "build" / "register.spice") in text
    assert ".subckt top a" in text
    top.write_text(".include ../build/absent.spice\n")
    with pytest.raises(BenchError):
        column_netlist(top)


def test_compose(tmp_path):
    environment = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    deck = compose("Title line", "Vx a 0 1", environment, column="column_op").split("\n")
    assert deck[0] == "Title line"
    assert deck[1] == '.include "%s"' % (tmp_path / "header.spice")
    assert deck[2] == '.include "%s"' % (tmp_path / "cells.spice")
    assert deck[4].endswith('column_op.spice"')
    assert not any("nodesets" in line for line in deck)
    assert deck[-2] == ".end"
    started = compose("Title line", "Vx a 0 1", environment, column="column_op", nodesets=True).split("\n")
    assert started[5].endswith('column_op_nodesets.spice"')
    with pytest.raises(BenchError):
        compose("Title line", "", environment, column="column")


def test_errors():
    log = "Circuit: x\nError: unknown subckt: xbad\nNote: No compatibility mode selected!\nTimestep too small; time = 1e-6\n"
    assert errors(log) == ["Error: unknown subckt: xbad", "Timestep too small; time = 1e-6"]
    assert errors("Doing analysis at TEMP = 27\nNo. of Data Rows : 517\n") == []


def test_environment(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert signoff_environment()["seed"] is None
    monkeypatch.setenv("SIGNOFF_SEED", "12")
    assert signoff_environment()["vdd"] == 1.62
    monkeypatch.setenv("SIGNOFF_VDD", "low")
    with pytest.raises(BenchError):
        signoff_environment()
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(BenchError):
        signoff_environment()


def test_batch_run(tmp_path):
    environment = {"folder": tmp_path}
    good = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nwrdata out.txt v(b)\n.endc\n.end\n"
    run(good, "good", environment, outputs=["out.txt"])
    assert float((tmp_path / "out.txt").read_text().split()[-1]) == pytest.approx(0.75)
    with pytest.raises(BenchError):
        run(good, "silent", environment, outputs=["other.txt"])
    with pytest.raises(BenchError):
        run(good.replace("R2 b 0 3k", "R2 b 0 {missing}"), "broken", environment)


def test_shared_run(tmp_path):
    (tmp_path / "rc.sp").write_text(RC)
    points = []
    simulator = Simulator(lambda name, moment: 1.0 if name == "vin" and moment > 1e-6 else 0.0,
                          lambda values: points.append((values["time"], values["out"])))
    simulator.run(str(tmp_path / "rc.sp"), tmp_path / "rc.log")
    final = points[-1]
    assert final[0] == pytest.approx(5e-6)
    assert final[1] == pytest.approx(1 - math.exp(-4), abs=2e-3)


def test_shared_failure(tmp_path):
    (tmp_path / "rc.sp").write_text(RC)

    def broken(name, moment):
        if moment > 2e-6:
            raise ValueError("tester lost")
        return 0.0

    with pytest.raises(BenchError):
        Simulator(broken, lambda values: None).run(str(tmp_path / "rc.sp"), tmp_path / "rc.log")
    (tmp_path / "bad.sp").write_text(RC.replace("C1   out 0 1n", "X1 out 0 nothing"))
    with pytest.raises(BenchError):
        Simulator(lambda name, moment: 0.0, lambda values: None).run(str(tmp_path / "bad.sp"), tmp_path / "bad.log")


def test_shared_value_refuses_an_unknown_vector(tmp_path):
    (tmp_path / "rc.sp").write_text(RC)
    simulator = Simulator(lambda name, moment: 0.0, lambda values: None)
    simulator.run(str(tmp_path / "rc.sp"), tmp_path / "rc.log")
    assert simulator.value("@c1[capacitance]") == pytest.approx(1e-9)
    with pytest.raises(BenchError):
        simulator.value("@c9[capacitance]")
