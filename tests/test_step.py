# ----------------------------------------------------------------------------
# test_step.py   one-code step check on known integrations
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from felsa.step import fall, neighbour, step_ratio

# 1 % of 1.72 uA over 46 us on 10 pF
LSB_FALL = 0.01 * 1.72e-6 * 46e-6 / 10e-12


@pytest.mark.parametrize("code, run_fall, other", [
    (11, 0.02, 12),
    (11, -0.02, 10),
    (11, 0.0, 10),
    (0, 0.02, 1),
    (0, -0.02, 1),
    (15, 0.02, 14),
    (15, -0.02, 14),
    (7, 1e-9, 8),
])
def test_neighbour_toward_vcm(code, run_fall, other):
    assert neighbour(code, run_fall) == other


@pytest.mark.parametrize("code, run_fall", [(-1, 0.0), (16, 0.0), (3.5, 0.0), (4, math.nan)])
def test_neighbour_refuses(code, run_fall):
    with pytest.raises(ValueError):
        neighbour(code, run_fall)


def test_fall_reads_each_run_from_its_own_level():
    time = np.linspace(0, 10e-6, 101)
    values = 0.9 - 2e3 * time
    assert fall(time, values, 2e-6, 8e-6) == pytest.approx(0.012)
    assert fall(time, 0.5 + 2e3 * time, 2e-6, 8e-6) == pytest.approx(-0.012)


@pytest.mark.parametrize("window", [(-1e-6, 5e-6), (2e-6, 11e-6), (5e-6, 5e-6), (6e-6, 2e-6)])
def test_fall_refuses_a_window_outside_the_record(window):
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(ValueError):
        fall(time, np.zeros(time.size), *window)


def test_fall_refuses_garbled_values():
    time = np.linspace(0, 10e-6, 101)
    values = np.zeros(time.size)
    values[50] = np.nan
    with pytest.raises(ValueError):
        fall(time, values, 2e-6, 8e-6)
    with pytest.raises(ValueError):
        fall(time[::-1], np.zeros(time.size), 2e-6, 8e-6)


@pytest.mark.parametrize("kept_fall", [0.3 * LSB_FALL, -0.4 * LSB_FALL])
def test_healthy_step_reads_one_either_way(kept_fall):
    other = 12 if kept_fall > 0 else 10
    other_fall = kept_fall - (other - 11) * LSB_FALL
    assert step_ratio(11, kept_fall, other, other_fall, 1.72e-6, 10e-12, 46e-6) == pytest.approx(1.0)


@pytest.mark.parametrize("gain, expected", [(0.0, 0.0), (2.0, 2.0), (0.5, 0.5)])
def test_dead_or_scaled_ctia(gain, expected):
    # falls scale with the true Cint, the ratio is taken against the kit's
    kept_fall, other_fall = gain * 0.3 * LSB_FALL, gain * -0.7 * LSB_FALL
    assert step_ratio(11, kept_fall, 12, other_fall, 1.72e-6, 10e-12, 46e-6) == pytest.approx(expected)


def test_step_against_vcm_reads_negative():
    # the right falls with the codes swapped give the opposite sign
    assert step_ratio(11, 0.3 * LSB_FALL, 10, -0.7 * LSB_FALL, 1.72e-6, 10e-12, 46e-6) == pytest.approx(-1.0)


@pytest.mark.parametrize("change", [{"other": 13}, {"other": 11}, {"blind": 0.0}, {"cint": -1e-11},
                                    {"duration": 0.0}, {"kept_fall": math.inf}, {"other_fall": math.nan},
                                    {"blind": "garbled"}])
def test_step_ratio_refuses(change):
    arguments = {"kept": 11, "kept_fall": 0.01, "other": 12, "other_fall": -0.07, "blind": 1.72e-6,
                 "cint": 10e-12, "duration": 46e-6}
    arguments.update(change)
    with pytest.raises(ValueError):
        step_ratio(**arguments)
