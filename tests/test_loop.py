# ----------------------------------------------------------------------------
# test_loop.py   return ratio, phase margin and headroom, known answers
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from felsa.loop import headroom, phase_margin, return_ratio
from probes import probe_runs, two_pole_loop


def test_return_ratio_recovers_loaded_loop_gain():
    freq = np.logspace(0, 7, 141)
    forward = two_pole_loop(freq, 1e3, 10.0, 1e5)
    output_impedance = 5e3 / (1 + 2j * np.pi * freq * 1e-9 * 5e3)
    load_admittance = 2j * np.pi * freq * 2e-12 + 1e-6
    expected = forward / (1 + output_impedance * load_admittance)
    gain = return_ratio(*probe_runs(forward, output_impedance, load_admittance))
    assert np.allclose(gain, expected, rtol=1e-9)


def test_phase_margin_of_two_pole_loop():
    # crossing near 7.86 kHz: 180 - atan(786.2) - atan(0.7862) = 51.9 deg
    freq = np.logspace(0, 7, 701)
    pm, crossing = phase_margin(freq, two_pole_loop(freq, 1e3, 10.0, 1e4))
    assert crossing == pytest.approx(7862, rel=0.01)
    assert pm == pytest.approx(51.9, abs=0.3)


def test_phase_margin_single_pole_is_ninety():
    freq = np.logspace(0, 8, 801)
    pm, crossing = phase_margin(freq, two_pole_loop(freq, 1e4, 100.0, 1e12))
    assert pm == pytest.approx(90, abs=0.5)
    assert crossing == pytest.approx(1e6, rel=0.01)


def test_phase_margin_sign_of_feedback():
    freq = np.logspace(0, 7, 141)
    with pytest.raises(ValueError):
        phase_margin(freq, -two_pole_loop(freq, 1e3, 10.0, 1e5))


def test_phase_margin_rejects_bad_input():
    freq = np.logspace(0, 3, 31)
    with pytest.raises(ValueError):
        phase_margin(freq, np.full(31, 0.5 + 0j))
    with pytest.raises(ValueError):
        phase_margin(freq, np.full(31, 10 + 0j))
    with pytest.raises(ValueError):
        phase_margin(freq[::-1], two_pole_loop(freq, 1e3, 1.0, 10.0))
    with pytest.raises(ValueError):
        phase_margin(freq[:-1], two_pole_loop(freq, 1e3, 1.0, 10.0))
    with pytest.raises(ValueError):
        return_ratio([], [], [], [])


def test_headroom_less_allowance():
    assert headroom(1.2066, 0.5754) == pytest.approx(0.5312)
    assert headroom(0.6929, 0.4478, allowance=0.0) == pytest.approx(0.2451)
    assert headroom(0.4478, 0.6929) == pytest.approx(-0.3451)


@pytest.mark.parametrize("drain, source", [(math.nan, 0.5), (1.0, math.inf), ("1.0", 0.5), (None, 0.5)])
def test_headroom_refuses_garbled_voltages(drain, source):
    with pytest.raises(ValueError):
        headroom(drain, source)
