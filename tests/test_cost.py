# ------------------------------------------------------------------------------
# test_cost.py    device count and CI projection of the stand-in
# ------------------------------------------------------------------------------

import json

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
    # 9.45 simulated us at 500 s/us: 78.75 CPU minutes, 42.6 minutes on 2 cores and 16 more
    result = cost.projection(500.0)
    assert result["simulated_us"] == pytest.approx(9.45)
    assert result["cpu_minutes"] == pytest.approx(78.75)
    assert result["ci_minutes"] == pytest.approx(58.57, abs=0.01)
    assert cost.projection(500.0, overhead=6.0)["ci_minutes"] == pytest.approx(48.57, abs=0.01)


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
        cost.cells(tmp_path)


def test_gm_stage_comes_from_the_extraction(tmp_path):
    for name in (*clock_runs.CELLS, cost.ARRAY):
        (tmp_path / f"{name}.spice").write_text(f".subckt {name} a\n.ends\n")
    with pytest.raises(cost.CostError, match=r"gm_stage\.spice is missing"):
        cost.cells(tmp_path)
    (tmp_path / "gm_stage.spice").write_text(".subckt gm_stage a\n.ends\n")
    _, sources = cost.cells(tmp_path)
    assert sources["gm_stage"] == str(tmp_path / "gm_stage.spice")


# ------------------------------------------------------------------------------
# Budget shares
# ------------------------------------------------------------------------------

def test_shares_add_up_to_the_budget():
    assert sum(share for _, share, _ in cost.PARTS) == cost.INSTANCE_BUDGET


def test_parts_sum_their_cells():
    by_cell = {"clock_generator": 230, "switch_pair_share": 48, "switch_pair_reset": 32, "switch_pair_integrate": 12,
               "driver_share": 20, "gm_stage": 72, "cap_array_filter": 48}
    result = cost.parts(by_cell)
    assert result["clock generator"] == {"instances": 230, "share": 220, "over": 10}
    assert result["switches"] == {"instances": 92, "share": 100, "over": -8}
    assert result["gm-stage"]["over"] == 0
    assert result["drivers"]["instances"] == 20


def test_a_cell_of_no_part_fails():
    with pytest.raises(cost.CostError, match="cells mystery belong to no part"):
        cost.parts({"gm_stage": 1, "mystery": 3})


# ------------------------------------------------------------------------------
# Supply current against the record
# ------------------------------------------------------------------------------

def write_record(path, value):
    path.write_text(json.dumps({"corners": {"tt_27": {"simulated": {"supply_ua": value}}}}))
    return path


def test_record_supply_is_read_in_amperes(tmp_path):
    assert cost.recorded_supply(write_record(tmp_path / "record.json", 304.5)) == pytest.approx(304.5e-6)


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("{not json", "no simulated supply_ua"),
    ('{"corners": {"ss_125": {}}}', "no simulated supply_ua at corner tt_27"),
    ('{"corners": {"tt_27": {"simulated": {"supply_ua": "305"}}}}', "not a current above zero"),
    ('{"corners": {"tt_27": {"simulated": {"supply_ua": 0}}}}', "not a current above zero"),
])
def test_bad_records_fail(tmp_path, text, message):
    path = tmp_path / "record.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(cost.CostError, match=message):
        cost.recorded_supply(path)


@pytest.mark.parametrize("measured, counts", [
    (305e-6, True), (320.2e-6, True), (289.8e-6, True),
    (320.3e-6, False), (289.7e-6, False), (212e-6, False),
])
def test_a_rate_counts_within_five_percent_of_the_record(measured, counts):
    result = cost.supply_check(measured, 305e-6)
    assert result["counts"] is counts
    assert result["measured_ua"] == pytest.approx(measured * 1e6)


def test_the_rate_of_time_zero_would_not_count():
    # at time zero the old stand-in drew 212 uA against the record's 305 uA
    assert cost.supply_check(212e-6, 305e-6)["error"] == pytest.approx(212 / 305 - 1)


@pytest.mark.parametrize("measured", [0.0, -300e-6])
def test_no_supply_current_fails(measured):
    with pytest.raises(cost.CostError, match="no current into the block"):
        cost.supply_check(measured, 305e-6)


# ------------------------------------------------------------------------------
# Outputs of two print steps
# ------------------------------------------------------------------------------

def waves(falls, outputs, step=0.1e-9, stop=6e-9):
    """rop, ron and strobe sampled every STEP: strobe falls at FALLS, the output steps to OUTPUTS."""
    times = [index * step for index in range(int(round(stop / step)) + 1)]
    strobe, rop, ron = [], [], []
    for time in times:
        high = any(fall - 0.5e-9 <= time < fall for fall in falls)
        strobe.append(1.2 if high else 0.0)
        level = 0.0
        for fall, output in zip(falls, outputs):
            if time >= fall - 0.5e-9:
                level = output
        rop.append(0.6 + level / 2)
        ron.append(0.6 - level / 2)
    return {"time": times, "rop": rop, "ron": ron, "strobe": strobe}


def test_samples_at_the_fall_of_strobe():
    found = cost.samples(waves([2.05e-9, 4.05e-9], [0.010, -0.020]))
    assert [round(time * 1e12) for time, _ in found] == [2050, 4050]
    assert [value for _, value in found] == pytest.approx([0.010, -0.020])


def test_compare_finds_the_largest_difference_in_either_order():
    first = [(1e-9, 0.010), (2e-9, 0.012), (3e-9, 0.013)]
    second = [(1e-9, 0.010 + 30e-6), (2e-9, 0.012 - 50e-6), (3e-9, 0.013)]
    assert cost.compare(first, second)["largest_difference_uv"] == pytest.approx(50.0)
    assert cost.compare(second, first)["largest_difference_uv"] == pytest.approx(50.0)
    assert cost.compare(first, second)["largest_output_mv"] == pytest.approx(13.0)


@pytest.mark.parametrize("first, second, message", [
    ([], [(1e-9, 0.01)], "no output at the fall of strobe"),
    ([(1e-9, 0.01)], [(1e-9, 0.01), (2e-9, 0.01)], "1 and 2 outputs"),
    ([(1e-9, 0.01)], [(1.06e-9, 0.01)], "strobe falls at 1.000 ns in one run and 1.060 ns"),
])
def test_compare_refuses_runs_that_do_not_line_up(first, second, message):
    with pytest.raises(cost.CostError, match=message):
        cost.compare(first, second)


def test_rate_left_by_the_ci_budget():
    # architecture section 9: (45 - 20) minutes x 1.85 x 60 s over 9.45 us, about 290 s/us
    assert cost.rate_allowed(20.0) == pytest.approx(25 * 1.85 * 60 / 9.45)
    assert 290 < cost.rate_allowed(20.0) < 295
    assert cost.rate_allowed(45.0) == 0.0
