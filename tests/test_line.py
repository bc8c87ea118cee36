# ----------------------------------------------------------------------------
# test_line.py   line fit, charge and reset windows on known signals
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from felsa.line import charge, line_deviation, low_intervals


def test_line_of_a_parabola():
    # the least-squares line of x^2 on [-1, 1] is 1/3, so the ends sit 2/3 above it
    x = np.linspace(-1, 1, 2001)
    slope, intercept, worst = line_deviation(x, x ** 2)
    assert slope == pytest.approx(0, abs=1e-9)
    assert intercept == pytest.approx(1 / 3, rel=1e-3)
    assert worst == pytest.approx(2 / 3, rel=1e-3)


def test_line_recovers_slope_and_sign():
    x = np.linspace(0, 4e-12, 101)
    y = 0.8 - 1e11 * x
    slope, intercept, worst = line_deviation(x, y)
    assert slope == pytest.approx(-1e11)
    assert intercept == pytest.approx(0.8)
    assert abs(worst) < 1e-12
    _, _, worst = line_deviation(x, -(x / 4e-12) ** 2)
    assert worst < 0


def test_line_worst_in_both_orders():
    x = np.linspace(0, 1, 11)
    y = x.copy()
    y[2] += 0.01
    y[8] -= 0.03
    _, _, worst = line_deviation(x, y)
    _, _, reverse = line_deviation(x[::-1], y[::-1])
    assert worst == pytest.approx(-0.0249, abs=5e-4)
    assert reverse == pytest.approx(worst)
    y = x.copy()
    y[2] -= 0.01
    y[8] += 0.03
    _, _, worst = line_deviation(x, y)
    assert worst == pytest.approx(0.0249, abs=5e-4)


@pytest.mark.parametrize("x, y", [([], []), ([1.0], [1.0]), ([0, 1, 2], [0, 1]),
                                  ([0, 1, np.nan], [0, 1, 2]), ([1, 1, 1], [0, 1, 2])])
def test_line_rejects_bad_input(x, y):
    with pytest.raises(ValueError):
        line_deviation(x, y)


def test_charge_of_steady_and_ramped_current():
    time = np.linspace(0, 100e-6, 1001)
    points, total = charge(time, np.full(1001, 90e-9), 20e-6, 70e-6)
    assert points[0] == 20e-6 and points[-1] == 70e-6
    assert total[-1] == pytest.approx(4.5e-12)
    points, total = charge(time, 1e-3 * time, 0.0, 100e-6)
    assert total[-1] == pytest.approx(0.5e-3 * 100e-6 ** 2)
    assert np.all(np.diff(total) > 0)


def test_charge_rejects_bad_window():
    time = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        charge(time, np.ones(11), 0.5, 0.2)
    with pytest.raises(ValueError):
        charge(time, np.ones(11), 0.5, 1.5)
    with pytest.raises(ValueError):
        charge(time, np.ones(10), 0.1, 0.2)


def test_low_intervals_of_reset_pulses():
    time = np.linspace(0, 20, 2001)
    level = np.where((time > 5) & (time < 9) | (time > 12) & (time < 16), 0.0, 1.8)
    found = low_intervals(time, level, 0.9)
    assert len(found) == 2
    assert found[0] == pytest.approx((5.01, 9.0))
    assert found[1] == pytest.approx((12.01, 16.0))


def test_low_intervals_at_the_edges():
    time = np.arange(10.0)
    level = np.array([0, 0, 1, 1, 0, 0, 1, 1, 0, 0.0])
    assert low_intervals(time, level, 0.5) == [(4.0, 6.0)]
    assert low_intervals(time, np.ones(10), 0.5) == []
    with pytest.raises(ValueError):
        low_intervals(time[::-1], level, 0.5)
    with pytest.raises(ValueError):
        low_intervals(time, level[:-1], 0.5)
