# ----------------------------------------------------------------------------
# test_sequence.py   sequence tester and its step on a synthetic column
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benches import sequence
from benches.sequence import (BLIND, CLOCK, CODE_PINS, EDGE, KEPT, LOAD, RESET, SHIFT, SLOTS, integration,
                              residual_figures, slot_start, step_figures)
from felsa.deck import BenchError

VDD = 1.8
BLIND_CURRENT = 1.72e-6
CINT = 10e-12
VCM = 0.8


def simulate(offset, gain=1.0, points=300):
    """A tester fed slot by slot with a column whose residual is (offset -
    code) LSB, its vout slopes multiplied by gain."""
    tester = sequence.Tester(VDD)
    lsb_slope = 0.01 * BLIND_CURRENT / CINT
    for slot in range(SLOTS):
        tester.data_edges(slot_start(slot) + EDGE)
        code = tester.codes[slot]
        released = slot_start(slot) + SHIFT + LOAD + RESET
        for moment in np.linspace(slot_start(slot), slot_start(slot + 1), points)[1 if slot else 0:]:
            values = {"time": moment, BLIND: BLIND_CURRENT,
                      "vout": VCM - gain * (offset - code) * lsb_slope * max(0.0, moment - released)}
            values.update({pin: VDD * (code >> bit & 1) for bit, pin in enumerate(CODE_PINS)})
            tester.point(values)
    tester.check_code(SLOTS - 1)
    return tester


@pytest.mark.parametrize("offset, codes", [
    (10.3, [8, 12, 10, 11, 10, 11, 10, 11]),
    (10.7, [8, 12, 10, 11, 10, 11, 11, 10]),
    (20.0, [8, 12, 14, 15, 15, 15, 15, 14]),
    (-3.0, [8, 4, 2, 1, 0, 1, 0, 1]),
])
def test_neighbour_toward_vcm_after_the_search(offset, codes):
    tester = simulate(offset)
    assert tester.codes == codes
    assert tester.codes[KEPT] == tester.search.kept
    assert step_figures(tester, CINT)["ratio"] == pytest.approx(1.0, rel=2e-3)


@pytest.mark.parametrize("gain", [0.0, 0.5, 2.0])
def test_flat_or_scaled_vout_gives_a_failing_step(gain):
    tester = simulate(10.3, gain)
    assert step_figures(tester, CINT)["ratio"] == pytest.approx(gain, abs=2e-3)


def test_flat_vout_ends_at_code_zero_and_steps_up():
    tester = simulate(10.3, 0.0)
    assert tester.codes[KEPT] == 0 and tester.codes[-1] == 1
    assert residual_figures(tester, CINT)["lsb"] == pytest.approx(0.0, abs=1e-9)


def test_residual_of_the_kept_code():
    # kept 10 at 0.3 LSB, and its neighbour 11 in the last slot does not count
    figures = residual_figures(simulate(10.3), CINT)
    assert figures["lsb"] == pytest.approx(0.3, rel=2e-3)
    assert figures["blind"] == pytest.approx(BLIND_CURRENT)
    figures = residual_figures(simulate(10.7), CINT)
    assert figures["lsb"] == pytest.approx(-0.3, rel=2e-3)


def test_residual_refuses_a_clipped_vout():
    with pytest.raises(BenchError):
        residual_figures(simulate(10.3, 40.0), CINT)


def test_step_refuses_missing_blind_current():
    tester = simulate(10.3)
    del tester.data[BLIND]
    with pytest.raises(BenchError):
        step_figures(tester, CINT)


def test_step_windows_match_the_slots():
    begin, end = integration(KEPT)
    assert begin > slot_start(KEPT) + SHIFT + LOAD + RESET
    assert end == pytest.approx(slot_start(KEPT + 1))


def test_data_changes_on_falling_clock_edges():
    # MSB half a period before the first rising edge, then one bit a falling edge
    tester = simulate(10.3)
    falling = {moment for moment, level in tester.edges["vclk"] if level == 0}
    for slot in range(SLOTS):
        start = slot_start(slot)
        edges = [edge for edge in tester.sdi if start <= edge[0] < start + SHIFT + LOAD]
        assert [moment for moment, _ in edges] == pytest.approx([start + bit * CLOCK for bit in range(5)])
        assert all(moment in falling for moment, _ in edges[1:])
        assert [level for _, level in edges] == [tester.codes[slot] >> (3 - bit) & 1 for bit in range(4)] + [0]


def test_code_chosen_only_after_its_slot_begins():
    tester = sequence.Tester(VDD)
    tester.data_edges(slot_start(0))
    assert tester.codes == []
    tester.data_edges(slot_start(0) + 1e-12)
    assert tester.codes == [8]
    with pytest.raises(BenchError):
        tester.data_edges(slot_start(1) + 1e-12)


def test_read_takes_a_point_a_few_ulps_short_of_the_moment():
    # ngspice can land just short of a breakpoint such as a slot's start
    tester = sequence.Tester(VDD)
    moment = slot_start(1)
    for time in (moment - 1e-6, np.nextafter(np.nextafter(moment, 0), 0)):
        tester.point({"time": time, "vout": VCM})
    assert tester.read("vout", moment) == VCM
    with pytest.raises(BenchError):
        tester.read("vout", moment + 1e-12)
