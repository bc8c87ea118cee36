# ----------------------------------------------------------------------------
# test_trim_bench.py   trim bench search on a synthetic column
# ----------------------------------------------------------------------------
import pytest

from benches import trim as bench
from felsa.search import search_table


def column(offset, drift=0.0):
    """Residual in LSB of a column whose skim is offset LSB low at code 0,
    falling one LSB a code, shifted by drift LSB a kelvin from 27 C."""
    calls = []

    def measure(code, temp):
        calls.append((code, temp))
        return offset - code + drift * (temp - 27)
    return measure, calls


@pytest.mark.parametrize("offset", [-0.3, 0.2, 3.4, 7.6, 10.49, 10.51, 14.9, 15.8, 20.0])
def test_trim_keeps_the_table_search_code(offset):
    measure, calls = column(offset, drift=0.004)
    trimmed = bench.trim(measure)
    assert trimmed.kept == search_table([offset - code for code in range(16)]).kept
    assert trimmed.residuals[27] == pytest.approx(offset - trimmed.kept)
    assert trimmed.residuals[-20] == pytest.approx(offset - trimmed.kept - 0.188)
    assert trimmed.residuals[80] == pytest.approx(offset - trimmed.kept + 0.212)


@pytest.mark.parametrize("offset", [-0.3, 0.2, 3.4, 7.6, 10.49, 14.9, 20.0])
def test_trim_asks_for_each_point_once(offset):
    measure, calls = column(offset)
    trimmed = bench.trim(measure)
    assert len(calls) == len(set(calls))
    assert len([call for call in calls if call[1] == 27]) <= 5
    assert sorted(call for call in calls if call[1] != 27) == [(trimmed.kept, -20), (trimmed.kept, 80)]
    assert calls[0] == (8, 27)


def test_trim_refuses_a_garbled_residual():
    with pytest.raises(ValueError):
        bench.trim(lambda code, temp: float("nan"))
