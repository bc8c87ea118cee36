# ----------------------------------------------------------------------------
# test_search.py   trim code search and residual in LSB
# ----------------------------------------------------------------------------
import math

import pytest

from felsa.search import Search, residual_lsb, search_table, worst


def line(offset, scale=1.0):
    """Residual of a perfect DAC, in LSB times scale, at every code."""
    return [scale * (offset - code) for code in range(16)]


@pytest.mark.parametrize("offset, kept", [
    (10.3, 10),
    (10.7, 11),
    (3.2,  3),
    (3.9,  4),
    (0.4,  0),
    (0.7,  1),
    (-2.0, 0),
    (14.8, 15),
    (20.0, 15),
])
def test_known_answers(offset, kept):
    assert search_table(line(offset)).kept == kept


def test_trial_order():
    tester = search_table(line(10.3))
    assert [code for code, _, _ in tester.decisions] == [8, 12, 10, 11, 10, 11]
    assert [keep for _, _, keep in tester.decisions] == [True, False, True, False, True, False]


def test_nearer_code_in_both_orders():
    # result 6 with the next code nearer, then the same codes the other way
    residuals = line(6.5)
    residuals[6], residuals[7] = 0.8, -0.1
    assert search_table(residuals).kept == 7
    residuals[6], residuals[7] = 0.1, -0.8
    assert search_table(residuals).kept == 6


def test_tie_keeps_lower_code():
    assert search_table(line(10.5)).kept == 10
    assert search_table(line(0.5)).kept == 0


def test_edge_codes():
    top = search_table(line(30.0))
    assert top.kept == 15
    assert [code for code, _, _ in top.decisions] == [8, 12, 14, 15]
    bottom = search_table(line(-30.0))
    assert bottom.kept == 0
    assert [code for code, _, _ in bottom.decisions] == [8, 4, 2, 1, 0, 1]


def test_unit_free():
    # vout falls of 25 mV per LSB pick the same code as currents in LSB
    for offset in (2.2, 7.6, 12.49):
        assert search_table(line(offset, 0.025)).kept == search_table(line(offset)).kept


def test_stepwise():
    tester = Search()
    residuals = line(5.2)
    trials = []
    while tester.trial is not None:
        trials.append(tester.trial)
        tester.record(residuals[tester.trial])
    assert trials == [8, 4, 6, 5, 5, 6]
    assert tester.kept == 5
    with pytest.raises(ValueError):
        tester.record(0.1)


@pytest.mark.parametrize("table", [
    line(3.0)[:15],
    line(3.0) + [0.0],
    line(3.0)[:7] + [math.nan] + line(3.0)[8:],
    line(3.0)[:7] + ["garbled"] + line(3.0)[8:],
    line(3.0)[:7] + [None] + line(3.0)[8:],
    [],
])
def test_garbled_table(table):
    with pytest.raises(ValueError):
        search_table(table)


def test_garbled_step():
    tester = Search()
    with pytest.raises(ValueError):
        tester.record(math.inf)
    with pytest.raises(ValueError):
        tester.record("0.3 V")


def test_residual_lsb():
    assert residual_lsb(17.2e-9, 1.72e-6) == pytest.approx(1.0)
    assert residual_lsb(-8.6e-9, 1.72e-6) == pytest.approx(-0.5)
    assert residual_lsb(58.3e-9, 5.83e-6) == pytest.approx(1.0)
    for blind in (0.0, -1.72e-6, math.nan, "none"):
        with pytest.raises(ValueError):
            residual_lsb(1e-9, blind)
    with pytest.raises(ValueError):
        residual_lsb(math.nan, 1.72e-6)


def test_worst_in_both_orders():
    assert worst([0.3, -0.8]) == -0.8
    assert worst([-0.8, 0.3]) == -0.8
    assert worst([0.9, -0.2]) == 0.9
    assert worst([-0.2, 0.9]) == 0.9
    for values in ([], [0.1, math.nan], [0.1, "x"]):
        with pytest.raises(ValueError):
            worst(values)
