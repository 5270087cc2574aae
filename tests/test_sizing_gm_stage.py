# ------------------------------------------------------------------------------
# test_sizing_gm_stage.py    folded-cascode sizing from the fixture tables
# ------------------------------------------------------------------------------

import math
from dataclasses import replace

import pytest

from havsampler import pdk
from havsampler.sizing import gm_stage, gmid

import casebuild

TARGETS = gm_stage.Targets()


@pytest.fixture(scope="module")
def tables():
    return gmid.load_tables(casebuild.CASES / "sizing")


@pytest.fixture(scope="module")
def stage(tables):
    return gm_stage.size(tables)


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

def test_every_device_is_sized(stage):
    names = {device.name for device in stage.devices}
    for name in ("M0", "M1a", "M1b", "M3a", "M4a", "M5a", "M6a", "M7a", "MC1a", "MCTa", "MD2", "MA2a",
                 "MB1", "MB5", "MB11"):
        assert name in names
    for device in stage.devices:
        assert device.fingers >= 1 and device.length in gmid.LENGTHS
        assert gm_stage.DIODE_MIN <= device.finger_width <= gm_stage.FINGER_MAX
        assert len(device.nets) == 4
        if not device.name.startswith(("MB5", "MB11")):
            assert device.finger_width >= gm_stage.FINGER_MIN


def test_pair_at_its_design_point(stage):
    pair = stage.device("M1a")
    assert pair.length == 0.25 and pair.fingers % gm_stage.PAIR_STEP == 0
    assert pair.current == pytest.approx(65e-6)
    assert stage.point("M1a", "ff_m40")["gm_id"] == pytest.approx(10.6, rel=0.01)
    assert stage.point("M1a", "ff_m40")["gm_id"] <= TARGETS.pair_gm_id_max


def test_mirrors_share_finger_width(stage):
    assert stage.device("M0").finger_width == stage.device("MB1").finger_width
    assert stage.device("M3a").finger_width == stage.device("MB3").finger_width
    assert stage.device("M7a").finger_width == stage.device("MD2").finger_width
    assert stage.device("M7a").fingers == gm_stage.Choices().cmfb_ratio * stage.device("MD2").fingers


def test_pairs_fit_the_pair_primitive(stage):
    for name in ("M1a", "M1b", "MC1a", "MC2a", "MC1b", "MC2b"):
        device = stage.device(name)
        assert device.fingers % gm_stage.PAIR_STEP == 0
        assert device.finger_width >= gm_stage.PAIR_FINGER_MIN
        assert round(device.finger_width / gm_stage.PAIR_GRID, 6).is_integer()
    assert stage.device("MC1a").fingers == 4


def test_current_budget(stage):
    assert stage.supply_current() <= TARGETS.current_max
    sinks = stage.device("M3a").current + stage.device("M3b").current
    assert sinks == pytest.approx(stage.device("M0").current + 2 * gm_stage.Choices().branch_current)


def test_netlist_names_every_device(stage):
    text = gm_stage.netlist(stage)
    assert text.startswith(".subckt gm_stage " + " ".join(gm_stage.PORTS))
    for device in stage.devices:
        assert f"X{device.name} " in text
    assert " m=" not in text
    assert "set num_threads=1" in gm_stage.check_deck(stage, "tt_27")


def test_headroom_names_ss_m40(stage):
    margins, nodes = stage.headroom("ss_m40")
    assert nodes["tail_headroom"] == pytest.approx(TARGETS.vdd - TARGETS.input_cm
                                                   - stage.point("M1a", "ss_m40")["vgs"])
    assert set(margins) >= {"tail", "sink", "ncascode", "pcascode", "source", "cmfb_tail", "boost_pair"}


# ------------------------------------------------------------------------------
# Merged fingers
# ------------------------------------------------------------------------------

def unit(name, fingers, finger=2.5, gate="vbn", family="sink", source="vss"):
    return gm_stage.Device(name, "bias", "nmos", 1.0, finger, fingers, fingers * 5e-6,
                           (name.lower(), gate, source, "vss"), family)


def test_mirror_takes_the_widest_common_factor_in_both_orders():
    for devices in ([unit("MA", 4), unit("MB", 8)], [unit("MB", 8), unit("MA", 4)]):
        merged, mirrors, steps = gm_stage.merge(devices)
        sizes = {device.name: (device.fingers, device.finger_width) for device in merged}
        assert sizes == {"MA": (1, 10.0), "MB": (2, 10.0)}
        assert len(mirrors) == 1 and mirrors[0].factor == 4 and mirrors[0].reason() is None and steps == []
    merged, mirrors, _ = gm_stage.merge([unit("MA", 4, 2.505), unit("MB", 8, 2.505)])
    assert {device.name: (device.fingers, device.finger_width) for device in merged} == {"MA": (2, 5.01),
                                                                                         "MB": (4, 5.01)}


def test_mirror_keeps_unit_fingers_and_says_why():
    _, mirrors, _ = gm_stage.merge([unit("MA", 21), unit("MB", 1), unit("MC", 1)])
    assert mirrors[0].factor == 1 and mirrors[0].reason() == "MB and MC have one finger"
    _, mirrors, _ = gm_stage.merge([unit("MA", 3), unit("MB", 2)])
    assert mirrors[0].reason() == "the finger counts (MA 3, MB 2) have no common factor"
    merged, mirrors, _ = gm_stage.merge([unit("MA", 2, 5.38), unit("MB", 4, 5.38)])
    assert mirrors[0].reason() == "2 fingers of 5.38 um make 10.76 um, wider than 10 um"
    assert [device.fingers for device in merged] == [2, 4]
    assert mirrors[0].record()["devices"] == {"MA": 2, "MB": 4} and mirrors[0].record()["unit_fingers"]


def test_mirror_needs_one_family_gate_and_source():
    merged, mirrors, _ = gm_stage.merge([unit("MA", 4), unit("MB", 2, source="x1")])
    assert mirrors == [] and [device.fingers for device in merged] == [1, 1]
    merged, mirrors, _ = gm_stage.merge([unit("MA", 4), unit("MB", 2, family="tail")])
    assert mirrors == []


def test_mirror_of_two_finger_widths_is_refused():
    with pytest.raises(gm_stage.SizingError, match="mirror of MA and MB holds fingers of 2.5, 2.505 um"):
        gm_stage.merge([unit("MA", 4), unit("MB", 2, 2.505)])


@pytest.mark.parametrize("width, fingers, finger", [
    (30.52, 4, 7.63),
    (43.04, 5, 8.61),
    (10.0, 1, 10.0),
    (10.005, 2, 5.005),
    (11.445, 2, 5.725),
    (1.0, 1, 1.0),
])
def test_lone_device_takes_the_fewest_fingers(width, fingers, finger):
    assert gm_stage.lone_fingers(width) == (fingers, finger)


def test_lone_fingers_refuse_a_bad_width():
    for width in (None, math.nan, "43.04"):
        with pytest.raises(gm_stage.SizingError, match="not a number"):
            gm_stage.lone_fingers(width)
    with pytest.raises(gm_stage.SizingError, match="below one grid step"):
        gm_stage.lone_fingers(0.002)


def test_lone_device_notes_the_grid_step_and_held_devices_stay():
    devices = [unit("MA", 8, 5.38, gate="g1"), unit("MB", 8, 3.815, gate="g2"), unit("MC", 3, 3.815, gate="g3")]
    merged, _, steps = gm_stage.merge(devices, held=("MC",))
    assert [(device.fingers, device.finger_width) for device in merged] == [(5, 8.61), (4, 7.63), (3, 3.815)]
    assert steps == [{"device": "MA", "sized_w_um": 43.04, "w_um": 43.05}]
    with pytest.raises(gm_stage.SizingError, match="held device MX is not a device"):
        gm_stage.merge(devices, held=("MX",))
    with pytest.raises(gm_stage.SizingError, match="held device MB belongs to a mirror"):
        gm_stage.merge([unit("MA", 4), unit("MB", 2)], held=("MB",))


def test_pairs_keep_their_fingers(stage):
    for name in ("M1a", "M1b", "MC1a", "MC2a", "MC1b", "MC2b"):
        assert stage.device(name) == next(device for device in stage.sized if device.name == name)


def test_stage_keeps_every_mirror_ratio(stage):
    assert {mirror.names for mirror in stage.mirrors} >= {("M0", "MATa", "MATb", "MB1", "MB2", "MB6", "MB4"),
                                                          ("M3a", "M3b", "MB3", "MB8", "MB10")}
    for mirror in stage.mirrors:
        members = [stage.device(name) for name in mirror.names]
        assert len({device.finger_width for device in members}) == 1
        shares = {round(device.current / device.fingers * 1e9, 3) for device in members}
        assert len(shares) == 1, mirror.names
    tail = next(mirror for mirror in stage.mirrors if "M0" in mirror.names)
    assert tail.reason() == "MB2 and MB6 have one finger"


def test_stage_merges_lone_devices(stage):
    assert stage.device("M5a").fingers == 5 and stage.device("M5a").finger_width <= gm_stage.FINGER_MAX
    assert abs(stage.device("M5a").width - next(d for d in stage.sized if d.name == "M5a").width) < 5 * pdk.GRID
    assert stage.choices.held == ()
    for name in ("M4a", "M4b", "MB10c", "MB7c"):
        assert stage.device(name).fingers < next(device for device in stage.sized if device.name == name).fingers
    assert sum(device.fingers for device in stage.devices) < sum(device.fingers for device in stage.sized)


def test_stage_holds_the_listed(tables):
    held = gm_stage.size(tables, choices=gm_stage.Choices(held=("M4a", "M4b")))
    for name in ("M4a", "M4b"):
        assert held.device(name) == next(device for device in held.sized if device.name == name)
    assert held.device("MB10c").fingers == 2


# ------------------------------------------------------------------------------
# Limits, each just past
# ------------------------------------------------------------------------------

def test_pair_gm_id_limit(tables):
    gm_stage.check_pair(11.0, TARGETS)
    with pytest.raises(gm_stage.SizingError, match="above the limit 11"):
        gm_stage.check_pair(11.001, TARGETS)
    with pytest.raises(gm_stage.SizingError, match="above the limit 11"):
        gm_stage.size(tables, choices=replace(gm_stage.Choices(), pair_gm_id=11.02))


def test_current_limit(tables, stage):
    gm_stage.check_current(330e-6, TARGETS)
    with pytest.raises(gm_stage.SizingError, match="above the limit 330.00"):
        gm_stage.check_current(330.01e-6, TARGETS)
    nominal = stage.supply_current()
    gm_stage.size(tables, targets=replace(TARGETS, current_max=nominal))
    with pytest.raises(gm_stage.SizingError, match="supply current"):
        gm_stage.size(tables, targets=replace(TARGETS, current_max=nominal - 0.01e-6))


def test_rout_limit_in_both_orders():
    assert gm_stage.check_rout({"tt_27": 500e3, "ss_125": 600e3}, TARGETS) == ("tt_27", 500e3)
    for routs in ({"tt_27": 499.9e3, "ss_125": 600e3}, {"ss_125": 600e3, "tt_27": 499.9e3}):
        with pytest.raises(gm_stage.SizingError, match="at tt_27"):
            gm_stage.check_rout(routs, TARGETS)


def test_gm_range_in_both_orders():
    low, high = gm_stage.check_gm({"a": 0.5e-3, "b": 0.7e-3}, TARGETS)
    assert low == ("a", 0.5e-3) and high == ("b", 0.7e-3)
    for gms in ({"a": 0.4999e-3, "b": 0.6e-3}, {"b": 0.6e-3, "a": 0.4999e-3}):
        with pytest.raises(gm_stage.SizingError, match="at a is below"):
            gm_stage.check_gm(gms, TARGETS)
    for gms in ({"a": 0.7001e-3, "b": 0.6e-3}, {"b": 0.6e-3, "a": 0.7001e-3}):
        with pytest.raises(gm_stage.SizingError, match="at a is above"):
            gm_stage.check_gm(gms, TARGETS)


def test_margins_in_both_orders():
    passing = {"tt_27": {"M3a": 0.02, "M0": 0.01}, "ss_125": {"M3a": 0.005, "M0": 0.03}}
    assert gm_stage.check_margins(passing) == ("ss_125", "M3a", 0.005)
    failing = {"tt_27": {"M3a": 0.02, "M0": 0.01}, "ss_125": {"M3a": 0.02, "M0": -0.001}}
    for margins in (failing, dict(reversed(list(failing.items())))):
        with pytest.raises(gm_stage.SizingError, match="M0 is 1.0 mV short .* at ss_125"):
            gm_stage.check_margins(margins)


def test_cm_error_in_both_orders():
    assert gm_stage.check_cm({"a": -0.004, "b": 0.006}, TARGETS) == ("b", 0.006)
    for errors in ({"a": -0.0101, "b": 0.002}, {"b": 0.002, "a": -0.0101}):
        with pytest.raises(gm_stage.SizingError, match="10.1 mV from vcm at a"):
            gm_stage.check_cm(errors, TARGETS)


def test_pair_primitive_limits(tables):
    pair = gm_stage.Device("MC1a", "cmfb_pair", "nmos", 1.0, 1.5, 4, 5e-6, ("csense", "voutp", "ca", "vss"))
    gm_stage.check_pairs([pair])
    with pytest.raises(gm_stage.SizingError, match="1.495 um fingers are narrower"):
        gm_stage.check_pairs([replace(pair, finger_width=1.495)])
    with pytest.raises(gm_stage.SizingError, match="6 fingers cannot form"):
        gm_stage.check_pairs([replace(pair, fingers=6)])
    gm_stage.check_pairs([replace(pair, role="cmfb_tail", fingers=6)])
    families = gm_stage.default_families()
    families["source_cmfb"] = replace(families["source_cmfb"], finger=5e-6)
    with pytest.raises(gm_stage.SizingError, match="MC1a: 2 fingers cannot form"):
        gm_stage.size(tables, choices=replace(gm_stage.Choices(), cmfb_current=5e-6, families=families))


def test_branch_current_limit():
    gm_stage.check_branch(1.4 * 25e-6, 25e-6, TARGETS)
    with pytest.raises(gm_stage.SizingError, match="below 1.4 times"):
        gm_stage.check_branch(1.4 * 25e-6 * 0.999, 25e-6, TARGETS)
    with pytest.raises(gm_stage.SizingError, match="above zero"):
        gm_stage.check_branch(40e-6, 0.0, TARGETS)


def test_worst_in_both_orders():
    assert gm_stage.worst({"a": 1.0, "b": 2.0}) == ("a", 1.0)
    assert gm_stage.worst({"b": 2.0, "a": 1.0}) == ("a", 1.0)
    assert gm_stage.worst({"a": 1.0, "b": 2.0}, lowest=False) == ("b", 2.0)
    assert gm_stage.worst({"b": 2.0, "a": 1.0}, lowest=False) == ("b", 2.0)
    with pytest.raises(gm_stage.SizingError, match="no values"):
        gm_stage.worst({})
    for bad in (None, math.nan, "1.0"):
        with pytest.raises(gm_stage.SizingError, match="not a number"):
            gm_stage.worst({"a": 1.0, "b": bad})


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    ({"vcm": None}, "vcm is missing"),
    ({"ibias": -10e-6}, "ibias = "),
    ({"rout_min": math.inf}, "rout_min is missing"),
    ({"gm_low": 0.8e-3}, "range"),
    ({"swing": 0.7}, "does not fit"),
])
def test_bad_targets(tables, change, message):
    with pytest.raises(gm_stage.SizingError, match=message):
        gm_stage.size(tables, targets=replace(TARGETS, **change))


def test_bad_choices(tables):
    choices = gm_stage.Choices()
    with pytest.raises(gm_stage.SizingError, match="pair current"):
        gm_stage.size(tables, choices=replace(choices, pair_current=0.0))
    with pytest.raises(gm_stage.SizingError, match="CMFB ratio"):
        gm_stage.size(tables, choices=replace(choices, cmfb_ratio=0))
    with pytest.raises(gm_stage.SizingError, match="must be smaller than the branch"):
        gm_stage.size(tables, choices=replace(choices, cmfb_ratio=4))
    families = dict(choices.families)
    families["sink"] = replace(families["sink"], finger=0.0)
    with pytest.raises(gm_stage.SizingError, match="finger current"):
        gm_stage.size(tables, choices=replace(choices, families=families))
    families["sink"] = replace(families["sink"], kind="nokit", finger=5e-6)
    with pytest.raises(gm_stage.SizingError, match="not a device"):
        gm_stage.size(tables, choices=replace(choices, families=families))
    families = dict(choices.families)
    del families["boost_load"]
    with pytest.raises(gm_stage.SizingError, match="no family given for boost_load"):
        gm_stage.size(tables, choices=replace(choices, families=families))


def test_missing_tables(tmp_path):
    with pytest.raises(gmid.TableError, match="no such table"):
        gmid.load_tables(tmp_path)


def test_wrong_kit(tmp_path):
    with pytest.raises(pdk.KitError, match="nokit"):
        gmid.device_tables("tt_27", tmp_path, lengths=(0.5,), kit="nokit")


# ------------------------------------------------------------------------------
# Reading the stage check
# ------------------------------------------------------------------------------

CHECK_LOG = casebuild.CASES / "gm_stage" / "check_tt_27.out"


def test_read_values():
    values = gm_stage.read_values("free_cm = 6.012e-01\nx1.fa = 2.5e-01\nnoise = lots\n"
                                  "@n.x1.xm0.nsg13_lv_pmos[vdss] = 1.2e-01\n",
                                  ["free_cm", "x1.fa", "@n.x1.xm0.nsg13_lv_pmos[vdss]"])
    assert values == {"free_cm": 0.6012, "x1.fa": 0.25, "@n.x1.xm0.nsg13_lv_pmos[vdss]": 0.12}


@pytest.mark.parametrize("text, message", [
    ("free_cm = 6.0e-01\nfree_cm = 6.1e-01\n", "2 times"),
    ("free_cm = 1e999\n", "not finite"),
    ("free_cm = nan\n", "not a number"),
    ("free_supply = 3e-04\n", "printed no free_cm"),
])
def test_read_values_refusals(text, message):
    with pytest.raises(gm_stage.SizingError, match=message):
        gm_stage.read_values(text, ["free_cm"])


def test_stage_check_log_holds_every_name(stage):
    # ngspice output of the stage check at tt, 27 C, from make sizing
    names = gm_stage.printed_names(stage)
    assert len(names) == len(set(names))
    assert sum(name.endswith("[vdss]") for name in names) == len(stage.devices)
    values = gm_stage.read_values(CHECK_LOG.read_text(), names)
    assert values["free_cm"] == pytest.approx(0.604578)
    assert values["held_rout"] == pytest.approx(1.378903e6)
    assert values["x1.fa"] == pytest.approx(0.2251105)


def test_saturation_leaves_out_bias_and_takes_the_swing(stage):
    simulated = {"margins_mv": {"M0": 30.0, "M4a": 200.0, "M5b": 160.0, "MB9": -40.0}}
    margins = gm_stage.saturation(stage, simulated)
    assert margins == pytest.approx({"M0": 0.03, "M4a": 0.05, "M5b": 0.01})


def test_windows_count_like_the_tables(stage):
    simulated = {"margins_mv": {"M3a": 60.0, "M4a": 250.0, "M5a": 230.0, "M6a": 50.0, "M7a": 45.0}}
    windows = gm_stage.windows(stage, simulated)
    assert windows["MB5"] == pytest.approx((0.02, 0.06))
    assert windows["MB11"] == pytest.approx((0.04, 0.005))
