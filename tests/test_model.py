# ----------------------------------------------------------------------------
# test_model.py   error-and-noise model equations
# ----------------------------------------------------------------------------
import math

import pytest

from felsa import model


def ideal(**changes):
    values = dict(mirror_ratio=0.92, leg_weights=(0.01, 0.02, 0.04, 0.08), offset_active_v=0.0,
                  drift_active_v_k=0.0, offset_blind_v=0.0, drift_blind_v_k=0.0)
    values.update(changes)
    return model.Parameters(**values)


def test_bolometer_resistance_follows_the_bench_model():
    assert model.bolometer_resistance(27) == pytest.approx(290e3)
    assert model.bolometer_resistance(-20) == pytest.approx(855e3, rel=0.002)
    assert model.bolometer_resistance(80) == pytest.approx(85.7e3, rel=0.002)
    assert model.bolometer_resistance(27, 1.03) == pytest.approx(298.7e3)


def test_bolometer_current_at_27_c():
    assert model.bolometer_current(0.0, 290e3) == pytest.approx(1.724e-6, rel=1e-3)
    assert model.bolometer_current(0.005, 290e3) == pytest.approx(0.495 / 290e3)


def test_ideal_column_at_nominal_code_has_no_residual():
    for temp in (-20, 27, 80):
        assert model.residual_pct(ideal(), 1.0, 8, temp) == pytest.approx(0, abs=1e-9)


def test_residual_counts_one_percent_a_code():
    parameters = ideal()
    assert model.residual_pct(parameters, 1.0, 9, 27) == pytest.approx(-1.0)
    assert model.residual_pct(parameters, 1.0, 5, 27) == pytest.approx(3.0)


def test_active_bolometer_larger_draws_less():
    # Ra = Rb / 1.03 draws 3 % more, so code 11 cancels it
    assert model.residual_pct(ideal(), 1 / 1.03, 8, 27) == pytest.approx(3.0)
    assert model.residual_pct(ideal(), 1 / 1.03, 11, 27) == pytest.approx(0.0, abs=1e-9)
    assert model.residual_pct(ideal(), 1.03, 8, 27) == pytest.approx(100 * (1 / 1.03 - 1))


def test_loop_offsets_have_opposite_signs():
    # active bolometer 5 mV short of 0.5 V: 1 % less current
    assert model.residual_pct(ideal(offset_active_v=0.005), 1.0, 8, 27) == pytest.approx(-1.0)
    assert model.residual_pct(ideal(offset_blind_v=0.005), 1.0, 8, 27) == pytest.approx(100 * (0.5 / 0.495 - 1))


def test_loop_drift_is_linear_from_the_trim_temperature():
    parameters = ideal(offset_active_v=0.001, drift_active_v_k=10e-6)
    assert model.loop_offset(0.001, 10e-6, 27) == pytest.approx(0.001)
    assert model.loop_offset(0.001, 10e-6, 77) == pytest.approx(0.0015)
    assert model.residual_pct(parameters, 1.0, 8, 77) == pytest.approx(-0.3)
    assert model.residual_pct(parameters, 1.0, 8, -23) == pytest.approx(-0.1)


def test_mirror_mismatch_scales_as_one_over_t():
    parameters = ideal(mirror_ratio=0.93)
    assert model.mirror_ratio(parameters, 27) == pytest.approx(0.93)
    assert model.mirror_ratio(parameters, -20) == pytest.approx(0.92 + 0.01 * 300.15 / 253.15)
    assert model.mirror_ratio(parameters, 80) == pytest.approx(0.92 + 0.01 * 300.15 / 353.15)
    assert model.residual_pct(parameters, 1.0, 8, -20) < model.residual_pct(parameters, 1.0, 8, 80) < 0


def test_legs_add_by_bit():
    parameters = ideal(leg_weights=(0.011, 0.02, 0.04, 0.08))
    assert model.skim_ratio(parameters, 1, 27) == pytest.approx(0.931)
    assert model.skim_ratio(parameters, 8, 27) == pytest.approx(1.0)
    assert model.skim_ratio(parameters, 15, 27) == pytest.approx(1.071)
    with pytest.raises(ValueError):
        model.skim_ratio(parameters, 16, 27)


def test_trim_code_follows_the_bolometer():
    assert model.trim_code(ideal(), 1 / 1.03) == 11
    assert model.trim_code(ideal(), 1.03) == 5
    assert model.trim_code(ideal(), 1.0) == 8


def test_bad_parameters_fail():
    with pytest.raises(ValueError):
        ideal(leg_weights=(0.01, 0.02, 0.04))
    with pytest.raises(ValueError):
        ideal(offset_active_v=math.nan)
    with pytest.raises(ValueError):
        ideal(mirror_ratio=0.0092)


def test_noise_adds_in_power():
    assert model.noise_rms({"a": 3e-12, "b": 4e-12}) == pytest.approx(5e-12)
    shares = model.noise_shares({"a": 3e-12, "b": 4e-12})
    assert shares == {"a": pytest.approx(0.36), "b": pytest.approx(0.64)}
    with pytest.raises(ValueError):
        model.noise_rms({})
    with pytest.raises(ValueError):
        model.noise_rms({"a": -1e-12})
    with pytest.raises(ValueError):
        model.noise_shares({"a": 0.0})
