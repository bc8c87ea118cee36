# ----------------------------------------------------------------------------
# test_model_bench.py   model bench readers and the 640-column trim
# ----------------------------------------------------------------------------
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import model as bench
from benches import trim
from felsa import model

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import trim as array  # noqa: E402


def ideal():
    return model.Parameters(mirror_ratio=0.92, leg_weights=(0.01, 0.02, 0.04, 0.08), offset_active_v=0.0,
                            drift_active_v_k=0.0, offset_blind_v=0.0, drift_blind_v_k=0.0)


# ----------------------------------------------------------------------------
# Block tables
# ----------------------------------------------------------------------------

def test_loop_offsets_and_drift():
    temps = np.array([27.0, -20.0, 80.0])
    vbias = np.full(3, 1.3)
    table = {"temperature": temps, "v(vbias)": vbias,
             "v(bol_act)": vbias + 1e-3 + 2e-6 * (temps - 27),
             "v(bol_blind)": vbias - 0.5e-3 - 4e-6 * (temps - 27)}
    values = bench.loop_parameters(table)
    assert values["offset_active_v"] == pytest.approx(1e-3)
    assert values["drift_active_v_k"] == pytest.approx(2e-6)
    assert values["offset_blind_v"] == pytest.approx(-0.5e-3)
    assert values["drift_blind_v_k"] == pytest.approx(-4e-6)


def test_loop_table_without_a_temperature_fails():
    table = {"temperature": np.array([27.0, -20.0, 27.0]), "v(vbias)": np.zeros(3),
             "v(bol_act)": np.zeros(3), "v(bol_blind)": np.zeros(3)}
    with pytest.raises(ValueError):
        bench.loop_parameters(table)


def mirror_table(main=0.92, legs=(0.01, 0.02, 0.04, 0.08), codes=bench.MIRROR_CODES):
    blind, active = 1.7e-6, 1.75e-6
    skim = [main + sum(legs[bit] for bit in range(4) if code >> bit & 1) for code in codes]
    return {"code": np.array(codes, dtype=float), "i(v.xbol.vblind)": np.full(len(codes), blind),
            "i(v.xbol.vactive)": np.full(len(codes), active),
            "i(vx)": active - np.array(skim) * blind}


def test_mirror_ratio_and_legs():
    values = bench.mirror_parameters(mirror_table(0.93, (0.011, 0.019, 0.04, 0.082)))
    assert values["mirror_ratio"] == pytest.approx(0.93)
    assert values["leg_weights"] == pytest.approx([0.011, 0.019, 0.04, 0.082])


def test_mirror_table_with_other_codes_fails():
    with pytest.raises(ValueError):
        bench.mirror_parameters(mirror_table(codes=(0, 1, 2, 4, 7)))


# ----------------------------------------------------------------------------
# Noise by block
# ----------------------------------------------------------------------------

NETLIST = """* extracted
.subckt skim_core vdd vss vbias bol_act sense_act bol_blind sense_blind x code3 code2 code1 code0 ota_bias
X0 xmirror_bottout mirror_in vss vss sky130_fd_pr__nfet_01v8 w=2 l=7
X1 x xactive_gate bol_act bol_act sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
X2 mirror_in xblind_gate bol_blind bol_blind sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
X3 xblind_xota_tail ota_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
.ends
.subckt ctia vdd vss x sense vcm reset vout
X9 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""


def noise_log(values):
    return "\n".join("inoise_total%s = %.10e" % (name, value) for name, value in values)


def test_core_devices_by_their_nets():
    assert bench.core_devices(NETLIST) == {"x0": bench.MIRROR, "x1": "active loop", "x2": "blind loop",
                                          "x3": "blind loop"}


def test_noise_adds_generators_by_block():
    core = bench.core_devices(NETLIST)
    log = noise_log([
        ("", 5e-12),
        (".m.xcolumn.xcore.x0.msky130_fd_pr__nfet_01v8", 3e-12),
        (".m.xcolumn.xcore.x0.msky130_fd_pr__nfet_01v8.id", 2.9e-12),
        (".m.xcolumn.xcore.x0.msky130_fd_pr__nfet_01v8.1overf", 0.5e-12),
        (".m.xcolumn.xctia.xota.xm1.msky130_fd_pr__nfet_01v8", 2.4e-12),
        ("_r.xbol.ractive", 3.2e-12),
        ("_r.xbol.ractive_thermal", 3.2e-12),
    ])
    blocks, total = bench.noise_by_block(log, core)
    assert total == pytest.approx(5e-12)
    assert blocks == {bench.MIRROR: pytest.approx(3e-12), "CTIA": pytest.approx(2.4e-12),
                      "bolometers": pytest.approx(3.2e-12)}


def test_noise_that_does_not_add_up_fails():
    log = noise_log([("", 10e-12), (".m.xcolumn.xctia.xm1.msky130_fd_pr__nfet_01v8", 3e-12)])
    with pytest.raises(ValueError):
        bench.noise_by_block(log, {})


def test_noise_without_a_total_or_with_a_stranger_fails():
    with pytest.raises(ValueError):
        bench.noise_by_block(noise_log([(".m.xcolumn.xctia.xm1.m", 3e-12)]), {})
    with pytest.raises(ValueError):
        bench.noise_by_block(noise_log([("", 3e-12), (".m.xcolumn.xcore.x77.m", 3e-12)]), {})
    with pytest.raises(ValueError):
        bench.noise_by_block(noise_log([("", 3e-12), (".m.xcolumn.xother.xm1.m", 3e-12)]), {})


# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

def measured_from(parameters, ratio, shift=None):
    """The trim bench's search on a column that the model describes, each
    temperature shifted by shift LSB."""
    shift = shift or {}
    return trim.trim(lambda code, temp: model.residual_pct(parameters, ratio, code, temp) + shift.get(temp, 0.0))


def test_agreement_at_the_transistor_code():
    parameters = ideal()
    ratio = 1 / 1.027
    kept, own, errors = bench.agreement(parameters, ratio, measured_from(parameters, ratio))
    assert kept == own == 11
    assert all(abs(error) < 1e-9 for error in errors.values())

    kept, own, errors = bench.agreement(parameters, ratio, measured_from(parameters, ratio, {80: 0.15, -20: -0.05}))
    assert errors[80] == pytest.approx(-0.15)
    assert errors[-20] == pytest.approx(0.05)


def test_agreement_keeps_the_transistor_code_when_the_model_would_not():
    # transistors 0.6 LSB lower at 27 C: their search keeps 10, the model's 11
    parameters = ideal()
    ratio = 1 / 1.027
    kept, own, errors = bench.agreement(parameters, ratio, measured_from(parameters, ratio, {27: -0.6}))
    assert (kept, own) == (10, 11)
    assert errors[27] == pytest.approx(0.6)


# ----------------------------------------------------------------------------
# 640 columns
# ----------------------------------------------------------------------------

def test_summary_keeps_the_sign_of_the_worst():
    assert array.summary([0.2, -0.9, 0.5])["worst"] == pytest.approx(-0.9)
    assert array.summary([-0.2, 0.9, -0.5])["worst"] == pytest.approx(0.9)
    assert array.summary([0.2, 1.2, -0.5, -1.0])["within"] == pytest.approx(0.75)
    with pytest.raises(ValueError):
        array.summary([])
    with pytest.raises(ValueError):
        array.summary([0.1, math.nan])


def test_drawn_columns_follow_the_samples():
    generator = np.random.default_rng(1)
    vectors = generator.normal([0.92, 0.01, 0.02, 0.04, 0.08, 1e-3, 2e-6, -1e-3, 2e-6],
                               [0.004, 1e-4, 1e-4, 2e-4, 2e-4, 5e-4, 1e-6, 5e-4, 1e-6], size=(40, 9))
    drawn, ratios = array.draw_columns(vectors)
    assert drawn.shape == (640, 9)
    assert drawn[:, 0].mean() == pytest.approx(vectors[:, 0].mean(), abs=0.001)
    assert drawn[:, 0].std() == pytest.approx(vectors[:, 0].std(), rel=0.25)
    assert ratios.min() >= 0.97 and ratios.max() <= 1.03
    with pytest.raises(ValueError):
        array.draw_columns(vectors[:5])


def test_trimmed_ideal_columns_stay_within_half_an_lsb():
    drawn = np.tile([0.92, 0.01, 0.02, 0.04, 0.08, 0, 0, 0, 0], (5, 1))
    ratios = np.array([0.97, 0.99, 1.0, 1.01, 1.03])
    residuals, codes = array.trimmed_residuals(drawn, ratios, (-20, 80))
    assert list(codes) == [11, 9, 8, 7, 5]
    assert np.abs(residuals).max() <= 0.5


def test_samples_read_back(tmp_path):
    record = {"corner": "ss", "seed": 1, "ratio": 1.0, "code": 8, "model_code": 8,
              "parameters": {"mirror_ratio": 0.92, "leg_weights": [0.01, 0.02, 0.04, 0.08],
                             "offset_active_v": 0.0, "drift_active_v_k": 0.0, "offset_blind_v": 0.0,
                             "drift_blind_v_k": 0.0, "noise_a": {"CTIA": 1e-12}},
              "transistor_pct": {"27": 0.1, "-20": 0.2, "80": -0.3},
              "model_pct": {"27": 0.1, "-20": 0.25, "80": -0.3}}
    folder = tmp_path / "spec" / "model" / "ss_sample_1"
    folder.mkdir(parents=True)
    (folder / "model.json").write_text(json.dumps(record))
    samples = array.read_samples(tmp_path)
    assert samples[0]["transistor_pct"][-20] == pytest.approx(0.2)
    assert samples[0]["vector"][0] == pytest.approx(0.92)

    (folder / "model.json").write_text(json.dumps({"parameters": {}}))
    with pytest.raises(ValueError):
        array.read_samples(tmp_path)
    with pytest.raises(ValueError):
        array.read_samples(tmp_path / "empty")
