# ------------------------------------------------------------------------------
# test_group_capacitance.py    group capacitance by ngspice against hand values
# ------------------------------------------------------------------------------

import math

import pytest

from havsampler.measure import group_capacitance as measure

import casebuild

CASE = casebuild.CASES / "group_capacitance" / "two_groups.spice"


def test_hand_values():
    # unit: 1.5 fF/um2 x 100 um2 + 0.04 fF/um x 40 um = 151.6 fF
    hand = measure.hand_values(CASE, "two_groups")
    assert hand["ga"] * 1e15 == pytest.approx(2 * 151.6 + 5 + 20)
    assert hand["gb"] * 1e15 == pytest.approx(2 * 151.6 + 5 + 10)


def test_simulation_matches_hand_values(tmp_path):
    simulated = measure.simulate(CASE, "two_groups", folder=tmp_path)
    assert simulated["ga"] * 1e15 == pytest.approx(328.2, rel=1e-3)
    assert simulated["gb"] * 1e15 == pytest.approx(318.2, rel=1e-3)


def test_spread_is_order_free():
    assert measure.spread({"a": 1.0, "b": 1.1}) == pytest.approx(100 * 0.1 / 1.05)
    assert measure.spread({"b": 1.1, "a": 1.0}) == pytest.approx(100 * 0.1 / 1.05)


def test_bad_inputs(tmp_path):
    with pytest.raises(measure.MeasureError, match="is missing"):
        measure.hand_values(tmp_path / "absent.spice", "two_groups")
    with pytest.raises(measure.MeasureError, match="not found"):
        measure.hand_values(CASE, "other")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt g a vss\nCw0 a vss lots\n.ends g\n")
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.hand_values(garbled, "g")

@pytest.mark.parametrize("values, message", [
    ({"a": -1.0, "b": -1.0}, "above zero"),
    ({"a": 1e-12, "b": 0.0}, "capacitance of b"),
    ({"a": 1e-12, "b": -0.5e-12}, "capacitance of b"),
    ({"a": -0.5e-12, "b": 1e-12}, "capacitance of a"),
    ({"a": 1e-12, "b": math.nan}, "capacitance of b"),
    ({"a": math.inf, "b": 1e-12}, "capacitance of a"),
    ({"a": 1e-12, "b": None}, "capacitance of b"),
    ({"a": 1e-12}, "at least two groups"),
    ({}, "at least two groups"),
])
def test_spread_refusals(values, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.spread(values)


def test_built_filter_array(built, tmp_path):
    simulated = measure.simulate(built / "netlist" / "cap_array_filter.spice", "cap_array_filter", folder=tmp_path)
    assert set(simulated) == {"cs1p", "cs1n", "cs2p", "cs2n", "covp", "covn"}
    for value in simulated.values():
        assert value * 1e15 == pytest.approx(4 * 300.04, abs=0.1)
    assert measure.spread(simulated) == 0.0
