# ------------------------------------------------------------------------------
# test_cost.py    device count and CI projection of the stand-in
# ------------------------------------------------------------------------------

import pytest

from havsampler.measure import clock_runs, cost
from havsampler.primitives import driver, transmission_gate

LIBRARY = """
.subckt inner a b
XN0 a b 0 0 sg13_lv_nmos w=1u l=0.13u
XP0 a b 1 1 sg13_lv_pmos w=2u
+ l=0.13u
.ends inner
.subckt outer a b
X1 a b inner
X2 b a inner
C1 a 0 1f
R1 a b 1k
.ends outer
"""


def test_count_through_levels():
    library = cost.subcircuits(LIBRARY)
    assert cost.devices("inner", library) == 2
    # the wiring parasitics C1 and R1 are no devices
    assert cost.devices("outer", library) == 2 * 2
    deck = "title\nXa n1 n2 outer\nXb n1 n2 inner\n.control\nXc is not an instance here\n.endc\n"
    assert cost.count(deck, LIBRARY) == {"outer": 4, "inner": 2}


def test_count_of_generated_cells_matches_their_fingers():
    # a two-stage driver has one device a finger, and so has a switch pair on both sides
    text = driver.spice(clock_runs.DRIVERS[0]) + transmission_gate.spice(clock_runs.SWITCHES[0])
    deck = f"t\nXd a b c d {clock_runs.DRIVERS[0].name}\nXs a b c d e f g h {clock_runs.SWITCHES[0].name}\n"
    counted = cost.count(deck, text)
    assert counted[clock_runs.DRIVERS[0].name] == clock_runs.DRIVERS[0].device_count
    assert counted[clock_runs.SWITCHES[0].name] == 4 * clock_runs.SWITCHES[0].fingers


@pytest.mark.parametrize("text, name, message", [
    (".subckt a x\nX1 x b\n.ends\n", "c", "subcircuit c is not defined"),
    (".subckt a x\nX1 x a\n.ends\n", "a", "subcircuit a instantiates itself"),
    (".subckt a x\n.ends\n.subckt a y\n.ends\n", "a", "subcircuit a is defined twice"),
])
def test_count_refuses_broken_libraries(text, name, message):
    with pytest.raises(cost.CostError, match=message):
        cost.devices(name, cost.subcircuits(text))


def test_projection_matches_the_budget_table():
    # 9.45 simulated us at 500 s/us: 78.75 CPU minutes, 42.6 minutes on 2 cores and 6 more
    result = cost.projection(500.0)
    assert result["simulated_us"] == pytest.approx(9.45)
    assert result["cpu_minutes"] == pytest.approx(78.75)
    assert result["ci_minutes"] == pytest.approx(78.75 / 1.85 + 6)


def test_projection_scales_with_the_rate():
    assert cost.projection(1000.0)["cpu_minutes"] == pytest.approx(2 * cost.projection(500.0)["cpu_minutes"])


@pytest.mark.parametrize("seconds, stop", [(0.0, 100e-9), (-1.0, 100e-9), (10.0, 0.0)])
def test_rate_refuses_empty_runs(seconds, stop):
    with pytest.raises(cost.CostError, match="gives no rate"):
        cost.rate(seconds, stop)


def test_rate_per_simulated_microsecond():
    assert cost.rate(50.0, 100e-9) == pytest.approx(500.0)


def test_missing_netlists_fail(tmp_path):
    with pytest.raises(cost.CostError, match="extracted netlist .* is missing"):
        cost.cells(tmp_path, tmp_path / "gm_stage.spice")
