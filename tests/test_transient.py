# ----------------------------------------------------------------------------
# test_transient.py   settling time and slope on known waveforms
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from felsa.transient import settling_time, slope


def test_settling_of_exponential():
    # 0.5 (1 - exp(-t / 5 us)) enters 2.5 mV of 0.5 V at 5 us ln(200) = 26.49 us
    time = np.linspace(0, 100e-6, 100001)
    values = 0.5 * (1 - np.exp(-time / 5e-6))
    assert settling_time(time, values, 0.5, 2.5e-3) == pytest.approx(26.49e-6, rel=1e-3)


def test_settling_takes_last_excursion():
    # each crossing of the band's edge at 0.9 lies 0.9 of the way from 0 to 1
    time = np.linspace(0, 10, 11)
    values = np.array([0, 1, 1, 1, 0, 1, 1, 1, 1, 1, 1.0])
    assert settling_time(time, values, 1.0, 0.1) == pytest.approx(4.9)
    values = np.array([1, 1, 1, 0, 1, 1, 1, 1, 1, 1, 1.0])
    assert settling_time(time, values, 1.0, 0.1) == pytest.approx(3.9)


def test_settling_from_above_and_across_the_target():
    time = np.linspace(0, 4, 5)
    assert settling_time(time, np.array([2.0, 1.5, 1.05, 1, 1]), 1.0, 0.1) == pytest.approx(1 + 0.4 / 0.45)
    # an overshoot from below to inside the band crosses the lower edge
    assert settling_time(time, np.array([0.0, 0.5, 1.05, 1, 1]), 1.0, 0.1) == pytest.approx(1 + 0.4 / 0.55)


def test_settling_on_coarse_steps():
    # the exponential of test_settling_of_exponential on 1 us steps
    time = np.arange(0, 101) * 1e-6
    values = 0.5 * (1 - np.exp(-time / 5e-6))
    assert settling_time(time, values, 0.5, 2.5e-3) == pytest.approx(26.49e-6, abs=0.05e-6)


def test_settling_never():
    time = np.linspace(0, 10, 11)
    with pytest.raises(ValueError):
        settling_time(time, np.zeros(11), 1.0, 0.1)


def test_slope_sign_and_size():
    time = np.linspace(0, 60e-6, 601)
    falling = 0.8 - 17.2e-9 * time / 10e-12
    assert slope(time, falling, 5e-6, 55e-6) == pytest.approx(-1720.0, rel=1e-9)
    assert slope(time, 1.6 - falling, 5e-6, 55e-6) == pytest.approx(1720.0, rel=1e-9)


def test_slope_ignores_outside_window():
    time = np.linspace(0, 60e-6, 601)
    values = np.where(time < 5e-6, 0.0, 0.8 - 1e3 * (time - 5e-6))
    assert slope(time, values, 6e-6, 55e-6) == pytest.approx(-1e3, rel=1e-9)


def test_slope_bad_input():
    time = np.linspace(0, 60e-6, 601)
    with pytest.raises(ValueError):
        slope(time, np.zeros(600), 5e-6, 55e-6)
    with pytest.raises(ValueError):
        slope(time, np.zeros(601), 55e-6, 5e-6)
    with pytest.raises(ValueError):
        slope(time, np.zeros(601), 70e-6, 80e-6)
    with pytest.raises(ValueError):
        slope(time, np.full(601, np.nan), 5e-6, 55e-6)
