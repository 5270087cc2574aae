# ------------------------------------------------------------------------------
# test_tones.py    tone planner and the DFT of each path
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from havsampler.measure import tones
from havsampler.measure.tones import Plan, ToneError

PERIOD = 8e-9
STEP = 1 / (64 * PERIOD)        # 1.953125 MHz, the bin of 64 readings


# ------------------------------------------------------------------------------
# Planner
# ------------------------------------------------------------------------------

def test_planner_picks_the_nearest_coherent_tone():
    plan = tones.plan([252e6], 64)
    assert plan.frequencies == pytest.approx((129 * STEP,))
    assert tones.check(plan) == [129]


def test_planner_moves_a_tone_off_a_taken_bin():
    # 252 MHz folds onto the bin of 248 MHz (129 and 127 cycles, both bin 1 of 64)
    plan = tones.plan([248e6, 252e6], 64, harmonics=1)
    assert plan.frequencies == pytest.approx((127 * STEP, 130 * STEP))
    # with harmonics kept clear, bins 2 and 3 hold those of 127 cycles, and bin 4 lies 5.8 MHz away
    with pytest.raises(ToneError, match="no coherent tone within 5 MHz of 252 MHz"):
        tones.plan([248e6, 252e6], 64)


def test_planner_refuses_when_no_bin_is_free_within_reach():
    with pytest.raises(ToneError, match="no coherent tone within 1 MHz of 252 MHz"):
        tones.plan([248e6, 252e6], 64, reach=1e6)


@pytest.mark.parametrize("first, second", [(127, 129), (129, 127)])
def test_two_tones_on_one_alias_bin_are_refused_in_either_order(first, second):
    with pytest.raises(ToneError, match="share alias bin 1"):
        tones.check(Plan(64, (first * STEP, second * STEP)))


@pytest.mark.parametrize("order", [0, 1])
def test_a_harmonic_on_a_fundamental_is_refused_in_either_order(order):
    # 3 x 5 cycles = 15, the bin of the second tone
    pair = [5 * STEP, 15 * STEP]
    with pytest.raises(ToneError, match="harmonic 3 of"):
        tones.check(Plan(64, tuple(pair[::1 if order == 0 else -1])))
    tones.check(Plan(64, tuple(pair), harmonics=2))


@pytest.mark.parametrize("cycles, message", [(64, "onto DC"), (32, "half the reading rate"), (96, "half the reading")])
def test_tones_on_dc_or_half_the_rate_are_refused(cycles, message):
    with pytest.raises(ToneError, match=message):
        tones.check(Plan(64, (cycles * STEP,), harmonics=1))


def test_coherence_limit():
    inside = (129 + 0.99e-6) * STEP
    outside = (129 + 1.01e-6) * STEP
    assert tones.check(Plan(64, (inside,))) == [129]
    with pytest.raises(ToneError, match="is not coherent"):
        tones.check(Plan(64, (outside,)))


def test_record_too_short_for_its_tones():
    # n tones need 2 (n + 1) readings per path
    frequencies = tuple(count * STEP for count in (1, 2, 3))
    tones.check(Plan(8, tuple(frequency * 8 for frequency in frequencies), harmonics=1))
    with pytest.raises(ToneError, match="need more than 7 readings"):
        tones.check(Plan(7, tuple(count / (7 * PERIOD) for count in (1, 2, 3)), harmonics=1))


@pytest.mark.parametrize("plan", [
    Plan(64, ()), Plan(3, (STEP,)), Plan(64, (math.nan,)), Plan(64, (-STEP,)), Plan(64, (STEP,), harmonics=0),
])
def test_garbled_plans_are_refused(plan):
    with pytest.raises(ToneError):
        tones.check(plan)


# ------------------------------------------------------------------------------
# DFT of each path
# ------------------------------------------------------------------------------

def record_of(plan, amplitudes, outputs=None, start=20e-9):
    """Readings of each path: Re(a exp(j 2 pi f t)) summed over the plan's tones, cs2 4 ns after cs1."""
    outputs = outputs or plan.outputs
    record = {}
    for path, offset in (("cs1", 0.0), ("cs2", 4e-9)):
        times = start + offset + PERIOD * np.arange(outputs)
        values = np.full(outputs, 0.123)
        for frequency in plan.frequencies:
            values = values + np.real(amplitudes[path][frequency] * np.exp(2j * np.pi * frequency * times))
        record[path] = (times, values)
    return record


def test_amplitudes_by_hand():
    plan = Plan(64, (129 * STEP, 40 * STEP))
    given = {"cs1": {129 * STEP: 2e-4 * np.exp(0.7j), 40 * STEP: 0.01j},
             "cs2": {129 * STEP: -1.5e-4, 40 * STEP: 0.01 * np.exp(-0.2j)}}
    found = tones.amplitudes(record_of(plan, given), plan)
    for path in ("cs1", "cs2"):
        for frequency in plan.frequencies:
            assert found[path][frequency] == pytest.approx(given[path][frequency], abs=1e-15)


def test_levels_by_hand():
    # paths of opposite residue: the interleaved alias nearly cancels and the image holds it
    plan = Plan(64, (129 * STEP,))
    frequency = plan.frequencies[0]
    found = {"cs1": {frequency: 0.02 * 0.8 * 0.023}, "cs2": {frequency: -0.02 * 0.8 * 0.021}}
    levels = {component.what: component.level for component in tones.levels(found, {"cs1": 0.8, "cs2": 0.8}, 0.02)}
    assert levels["cs1"] == pytest.approx(0.023)
    assert levels["cs2"] == pytest.approx(0.021)
    assert levels["interleaved"] == pytest.approx(0.001)
    assert levels["image"] == pytest.approx(0.022)


@pytest.mark.parametrize("gains", [{"cs1": 0.8, "cs2": 0.4}, {"cs1": 0.4, "cs2": 0.8}])
def test_levels_use_each_path_own_gain(gains):
    frequency = 129 * STEP
    found = {"cs1": {frequency: 1e-3}, "cs2": {frequency: 1e-3}}
    levels = {component.what: component.level for component in tones.levels(found, gains, 0.01)}
    assert levels["cs1"] == pytest.approx(1e-3 / (0.01 * gains["cs1"]))
    assert levels["cs2"] == pytest.approx(1e-3 / (0.01 * gains["cs2"]))


def test_record_just_long_enough_and_one_short():
    plan = Plan(64, (129 * STEP,))
    given = {"cs1": {129 * STEP: 1e-3}, "cs2": {129 * STEP: 1e-3}}
    tones.amplitudes(record_of(plan, given, outputs=64), plan)
    with pytest.raises(ToneError, match="holds 63 readings of the cs1 path, its plan needs 64"):
        tones.amplitudes(record_of(plan, given, outputs=63), plan)


def test_longer_record_uses_its_last_readings():
    plan = Plan(64, (129 * STEP,))
    given = {"cs1": {129 * STEP: 1e-3j}, "cs2": {129 * STEP: 2e-3}}
    record = record_of(plan, given, outputs=70)
    for path in ("cs1", "cs2"):
        record[path][1][:6] = 5.0
    found = tones.amplitudes(record, plan)
    assert found["cs1"][129 * STEP] == pytest.approx(1e-3j, abs=1e-15)


def test_missing_path_nan_and_gaps_are_refused():
    plan = Plan(64, (129 * STEP,))
    given = {"cs1": {129 * STEP: 1e-3}, "cs2": {129 * STEP: 1e-3}}
    record = record_of(plan, given)
    with pytest.raises(ToneError, match="no reading of the cs2 path"):
        tones.amplitudes({"cs1": record["cs1"]}, plan)
    broken = dict(record, cs2=(record["cs2"][0], np.where(np.arange(64) == 9, np.nan, record["cs2"][1])))
    with pytest.raises(ToneError, match="not a number"):
        tones.amplitudes(broken, plan)
    skipped = dict(record, cs1=(np.delete(record["cs1"][0], 5), np.delete(record["cs1"][1], 5)))
    with pytest.raises(ToneError, match="holds 63 readings"):
        tones.amplitudes(skipped, plan)
    spaced = dict(record, cs1=(record["cs1"][0] * 1.02, record["cs1"][1]))
    with pytest.raises(ToneError, match="not 8 ns apart"):
        tones.amplitudes(spaced, plan)


def test_levels_refuse_a_missing_or_dead_gain():
    found = {"cs1": {1e6: 1e-3}, "cs2": {1e6: 1e-3}}
    with pytest.raises(ToneError, match="cs2 path"):
        tones.levels(found, {"cs1": 0.8}, 0.01)
    with pytest.raises(ToneError, match="not above zero"):
        tones.levels(found, {"cs1": 0.8, "cs2": 0.0}, 0.01)
