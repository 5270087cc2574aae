# ------------------------------------------------------------------------------
# test_transmission_gate.py    switch pair generator and its measurements
# ------------------------------------------------------------------------------

from dataclasses import replace

import klayout.db as kdb
import pytest

from havsampler.checks import rings, wide_space
from havsampler.measure import switch_ron
from havsampler.primitives import ParameterError, transmission_gate

import casebuild

CASES = casebuild.CASES / "transmission_gate"
GOOD = transmission_gate.TransmissionGateParams("switch", nmos_width=8.0, pmos_width=8.0, length=0.25, fingers=4)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fields, message", [
    ({"nmos_width": 0.0}, "above zero"),
    ({"pmos_width": -8.0}, "above zero"),
    ({"length": 0.0}, "above zero"),
    ({"length": -0.25}, "above zero"),
    ({"nmos_width": 8.002}, "off the"),
    ({"pmos_width": 8.001}, "off the"),
    ({"length": 0.252}, "off the"),
    ({"length": 0.125}, "thin-oxide minimum"),
    ({"fingers": 0}, "at least one"),
    ({"fingers": -2}, "at least one"),
    ({"fingers": 2.0}, "whole number"),
    ({"nmos_width": 10.0, "fingers": 3}, "off the"),
    ({"nmos_width": 3.98}, "below the 1.0 um finger"),
    ({"pmos_width": 160.02}, "pmos_width = 160.02 um over 4 fingers gives 40.005 um, above 40.0 um"),
    ({"nmos_width": 80.01, "fingers": 2}, "nmos_width = 80.01 um over 2 fingers gives 40.005 um, above 40.0 um"),
    ({"pmos_width": 80.02, "strapped_ends": 1}, "strapped_ends = 1 with pmos_width = 80.02 um .* above the 20.0 um"),
    ({"nmos_width": 40.01, "fingers": 2, "strapped_ends": 1}, "strapped_ends = 1 with nmos_width = 40.01 um"),
    ({"strapped_ends": 0}, "strapped_ends = 0 must be 1 or 2"),
    ({"strapped_ends": 3}, "strapped_ends = 3 must be 1 or 2"),
    ({"strapped_ends": 2.0}, "strapped_ends = 2.0 must be 1 or 2"),
    ({"strapped_ends": True}, "strapped_ends = True must be 1 or 2"),
    ({"kit": "nokit"}, "nokit"),
])
def test_refusals(fields, message):
    with pytest.raises(ParameterError, match=message):
        replace(GOOD, **fields).check()


@pytest.mark.parametrize("fields", [
    {"length": 0.13},
    {"nmos_width": 4.0},
    {"pmos_width": 160.0},
    {"nmos_width": 80.0, "fingers": 2},
    {"pmos_width": 80.0, "strapped_ends": 1},
    {"nmos_width": 40.0, "pmos_width": 40.0, "fingers": 2, "strapped_ends": 1},
    {"nmos_width": 3.0, "pmos_width": 3.0, "fingers": 3},
])
def test_limits_accepted(fields):
    replace(GOOD, **fields).check()


def test_chosen_sizes():
    for params in (switch_ron.RESET, switch_ron.INTEGRATE):
        assert params.fingers == switch_ron.fewest_fingers(max(params.nmos_width, params.pmos_width))
        with pytest.raises(ParameterError):
            replace(params, fingers=params.fingers - 1).check()
    assert switch_ron.SHARE.finger_width("nmos") == switch_ron.SHARE.finger_width("pmos") == 20.0
    for params in (switch_ron.RESET, switch_ron.SHARE, switch_ron.INTEGRATE):
        assert params.strapped_ends == 2


def test_netlist_refuses_bad_parameters():
    with pytest.raises(ParameterError, match="at least one"):
        transmission_gate.spice(replace(GOOD, fingers=0))


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

ONE_END = replace(switch_ron.RESET, name="switch_one_end", nmos_width=20.0, pmos_width=20.0, fingers=1,
                  strapped_ends=1)
BUILT = ["switch_pair_reset", "switch_pair_share", "switch_pair_integrate", "switch_one_end"]


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switch")
    built = {}
    for params in (switch_ron.RESET, switch_ron.SHARE, switch_ron.INTEGRATE, ONE_END):
        primitive = transmission_gate.generate(params, device_folder=folder / "devices")
        built[params.name] = casebuild.built_layout(primitive, folder / f"{params.name}.gds")
    return built


@pytest.mark.parametrize("name", BUILT)
def test_sides_are_mirrored(layouts, name):
    primitive, layout, _ = layouts[name]
    centre = round(primitive.facts["centre_x_um"] / layout.dbu)
    mirror = kdb.Trans(kdb.Trans.M90, kdb.Vector(2 * centre, 0))
    for layer_name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "NWell", "pSD"):
        if layer_name in ("Via2", "Metal3") and primitive.params.strapped_ends == 1:
            assert casebuild.region(layout, layer_name).is_empty(), layer_name
            continue
        region = casebuild.region(layout, layer_name)
        assert not region.is_empty(), layer_name
        assert (region ^ region.transformed(mirror)).is_empty(), layer_name

    labels = casebuild.labels(layout, "Metal2")
    for p_side, n_side in (("ap", "an"), ("bp", "bn")):
        assert labels[p_side].x < primitive.facts["centre_x_um"] < labels[n_side].x
        assert labels[p_side].x + labels[n_side].x == pytest.approx(2 * primitive.facts["centre_x_um"])
        assert labels[p_side].y == pytest.approx(labels[n_side].y)
    for phase in ("on", "off"):
        assert labels[phase].x == pytest.approx(primitive.facts["centre_x_um"])


@pytest.mark.parametrize("name", BUILT)
def test_gates_contacted_at_the_strapped_ends(layouts, name):
    primitive, layout, _ = layouts[name]
    params = primitive.params
    activ = casebuild.region(layout, "Activ")
    contacts = casebuild.region(layout, "Cont")

    # one poly polygon per device, with a contacted bar at each strapped end
    devices = casebuild.region(layout, "GatPoly").merged()
    assert devices.count() == 4
    for device in devices.each():
        poly = kdb.Region(device)
        channels = (poly & activ).merged()
        assert channels.count() == params.fingers
        span = channels.bbox()
        cuts = [cut.bbox() for cut in (contacts & poly).each()]
        below = [cut for cut in cuts if cut.top <= span.bottom]
        above = [cut for cut in cuts if cut.bottom >= span.top]
        assert len(below) + len(above) == len(cuts)
        assert (len(below) > 0) + (len(above) > 0) == params.strapped_ends, name
        assert device.holes() == (params.fingers - 1 if params.strapped_ends == 2 else 0), name

    # two Metal3 risers on each device, each landing with one Via2 on either gate line
    risers = casebuild.region(layout, "Metal3").merged()
    vias = casebuild.region(layout, "Via2")
    if params.strapped_ends == 1:
        assert risers.is_empty() and vias.is_empty()
        return
    assert risers.count() == 8
    for riser in risers.each():
        assert (vias & kdb.Region(riser)).count() == 2


@pytest.mark.parametrize("name", BUILT)
def test_netlist_matches_layout(layouts, name):
    primitive, layout, _ = layouts[name]
    params = primitive.params

    # gates drawn: channel rectangles outside and inside the n-well
    channels = casebuild.region(layout, "Activ") & casebuild.region(layout, "GatPoly")
    well = casebuild.region(layout, "NWell")
    drawn = {"sg13_lv_nmos": channels - well, "sg13_lv_pmos": channels & well}
    widths = {"sg13_lv_nmos": params.nmos_width, "sg13_lv_pmos": params.pmos_width}
    for model, region in drawn.items():
        assert region.count() == 2 * params.fingers, model
        finger = widths[model] / params.fingers
        for polygon in region.each():
            box = polygon.bbox()
            assert box.width() * layout.dbu == pytest.approx(params.length)
            assert box.height() * layout.dbu == pytest.approx(finger)

    # the subcircuit: same ports, two devices of each kind with the drawn sizes
    lines = primitive.spice.splitlines()
    header = next(line for line in lines if line.startswith(".subckt"))
    assert header.split()[2:] == transmission_gate.PORTS
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == 4
    for words in devices:
        model = words[5]
        values = dict(word.split("=") for word in words[6:])
        assert values["w"] == f"{widths[model]:g}u"
        assert values["l"] == f"{params.length:g}u"
        assert values["ng"] == str(params.fingers)
        assert "m" not in values
    assert sorted(words[2] for words in devices) == ["off", "off", "on", "on"]
    assert {words[2] for words in devices if words[5] == "sg13_lv_nmos"} == {"on"}
    assert {words[4] for words in devices if words[5] == "sg13_lv_nmos"} == {"vss"}
    assert {words[4] for words in devices if words[5] == "sg13_lv_pmos"} == {"vdd"}

    # every port labelled once, on metal
    labels = list(casebuild.labels(layout, "Metal1")) + list(casebuild.labels(layout, "Metal2"))
    assert sorted(labels) == sorted(transmission_gate.PORTS)


@pytest.mark.parametrize("name", BUILT)
def test_rings_are_whole(layouts, name):
    primitive, _, path = layouts[name]
    assert [ring["kind"] for ring in primitive.facts["rings"]] == ["ptap", "ntap"]
    assert rings.check(path, primitive.facts) == []


# ------------------------------------------------------------------------------
# Output reading
# ------------------------------------------------------------------------------

def _case(name):
    return (CASES / name).read_text()


@pytest.mark.parametrize("name", BUILT)
def test_no_narrow_space_beside_wide_metal(layouts, name):
    _, _, path = layouts[name]
    assert wide_space.violations(path) == []


def test_parse_reads_values():
    assert switch_ron.parse(_case("ron_good.out"), ["ron"]) == {"ron": pytest.approx(166.5779)}
    values = switch_ron.parse(_case("reset_good.out"), ["r_p", "r_n"])
    assert values == {"r_p": pytest.approx(5.9159e-3), "r_n": pytest.approx(1.8018e-3)}


@pytest.mark.parametrize("case, names, message", [
    ("ron_missing.out", ["ron"], "printed no ron"),
    ("ron_garbled.out", ["ron"], "not a number"),
    ("ron_nan.out", ["ron"], "not a number"),
    ("reset_missing.out", ["r_p", "r_n"], "printed no r_n"),
    ("reset_twice.out", ["r_p", "r_n"], "r_p 2 times"),
    ("ron_good.out", ["r_p"], "printed no r_p"),
    ("share_missing.out", ["tau"], "printed no tau"),
])
def test_parse_refuses(case, names, message):
    with pytest.raises(switch_ron.MeasureError, match=message):
        switch_ron.parse(_case(case), names)


def test_parse_reads_the_share():
    assert switch_ron.parse(_case("share_good.out"), ["tau"]) == {"tau": pytest.approx(1.444058e-10)}


def test_simulated_share_refuses_a_negative_time(tmp_path, monkeypatch):
    monkeypatch.setattr(switch_ron, "run", lambda deck, params, folder: _case("share_negative.out"))
    with pytest.raises(switch_ron.MeasureError, match="not positive"):
        switch_ron.simulated_share(switch_ron.SHARE, 0.75, folder=tmp_path)


def test_parse_refuses_empty_output():
    with pytest.raises(switch_ron.MeasureError, match="printed no ron"):
        switch_ron.parse("", ["ron"])


# ------------------------------------------------------------------------------
# Worst side, smallest size and the RC estimate
# ------------------------------------------------------------------------------

def test_worst_side_in_both_orders():
    assert switch_ron.worst({"p": 0.006, "n": 0.002}) == ("p", 0.006)
    assert switch_ron.worst({"n": 0.002, "p": 0.006}) == ("p", 0.006)
    assert switch_ron.worst({"p": 0.002, "n": 0.006}) == ("n", 0.006)
    assert switch_ron.worst({"n": 0.006, "p": 0.002}) == ("n", 0.006)
    assert switch_ron.worst({"p": 0.004, "n": -0.005}) == ("n", -0.005)
    with pytest.raises(switch_ron.MeasureError, match="no residues"):
        switch_ron.worst({})


def _row(width, residue):
    return {"nmos_width": width, "pmos_width": width, "fingers": 1, "side": "p", "residue": residue}


def test_smallest_size_in_both_orders():
    rows = [_row(32.0, 0.0175), _row(36.0, 0.0101), _row(40.0, 0.0059), _row(44.0, 0.0034)]
    assert switch_ron.smallest(rows)["nmos_width"] == 40.0
    assert switch_ron.smallest(list(reversed(rows)))["nmos_width"] == 40.0
    assert switch_ron.smallest([_row(36.0, 0.01)])["nmos_width"] == 36.0
    with pytest.raises(switch_ron.MeasureError, match="no swept size"):
        switch_ron.smallest([_row(36.0, 0.0101)])
    with pytest.raises(switch_ron.MeasureError, match="no swept size"):
        switch_ron.smallest([])


def test_estimate_and_time_constant():
    ron = 100.0
    time_constant = ron * switch_ron.LOAD
    expected = pytest.approx(2.718281828 ** (-(switch_ron.WINDOW - switch_ron.EDGE / 2) / time_constant))
    assert switch_ron.estimate(ron) == expected
    assert switch_ron.time_constant_ratio(switch_ron.estimate(ron), ron) == pytest.approx(1.0)
    assert switch_ron.time_constant_ratio(switch_ron.estimate(2 * ron), ron) == pytest.approx(2.0)
    for bad in (0.0, 1.0, 1.5):
        with pytest.raises(switch_ron.MeasureError, match="not between 0 and 1"):
            switch_ron.time_constant_ratio(bad, ron)
    with pytest.raises(switch_ron.MeasureError, match="above zero"):
        switch_ron.estimate(0.0)


def test_highest_level_in_both_orders():
    assert switch_ron.highest({0.6: 30.0, 0.75: 90.0}) == (0.75, 90.0)
    assert switch_ron.highest({0.75: 90.0, 0.6: 30.0}) == (0.75, 90.0)
    assert switch_ron.highest({0.45: 95.0, 0.75: 90.0}) == (0.45, 95.0)
    assert switch_ron.highest({0.75: 90.0, 0.45: 95.0}) == (0.45, 95.0)
    with pytest.raises(switch_ron.MeasureError, match="no values"):
        switch_ron.highest({})
    with pytest.raises(switch_ron.MeasureError, match="not a number"):
        switch_ron.highest({0.6: 30.0, 0.75: float("nan")})


def test_share_time_constant_by_hand():
    # (100 + 120) ohms x 1.2 pF / 2 = 132 ps
    assert switch_ron.share_time_constant(100.0, 120.0, 1.2e-12) == pytest.approx(132e-12)
    assert switch_ron.share_time_constant(100.0, 100.0) == pytest.approx(100.0 * switch_ron.LOAD)
    with pytest.raises(switch_ron.MeasureError, match="above zero"):
        switch_ron.share_time_constant(0.0, 100.0)


def _share_row(width, simulated):
    return {"nmos_width": width, "pmos_width": width, "fingers": 1, "simulated": simulated}


def test_smallest_share_in_both_orders():
    limit = switch_ron.SHARE_LIMIT
    rows = [_share_row(120.0, 1.15 * limit), _share_row(140.0, 1.01 * limit), _share_row(160.0, 0.9 * limit)]
    assert switch_ron.smallest(rows, limit, "simulated")["nmos_width"] == 160.0
    assert switch_ron.smallest(list(reversed(rows)), limit, "simulated")["nmos_width"] == 160.0
    with pytest.raises(switch_ron.MeasureError, match="no swept size leaves a simulated"):
        switch_ron.smallest(rows[:2], limit, "simulated")


def test_sweep_refuses_a_width_between_fingers():
    with pytest.raises(switch_ron.MeasureError, match="whole number"):
        switch_ron._swept("switch_sweep", 50.0, 0.25, 20.0)
    with pytest.raises(switch_ron.MeasureError, match="off the"):
        switch_ron._swept("switch_sweep", 160.0, 0.25, 160.0 / 6)
    assert switch_ron._swept("switch_sweep", 160.0, 0.25, 160.0 / 5).fingers == 5


def test_sweep_fingers_are_the_fewest_on_the_grid():
    assert switch_ron.fewest_fingers(40.0) == 1
    assert switch_ron.fewest_fingers(40.005) == 3
    assert switch_ron.fewest_fingers(60.0) == 2
    assert switch_ron.fewest_fingers(80.01) == 3
    assert switch_ron.fewest_fingers(100.0) == 4
    assert switch_ron._swept("switch_sweep", 160.0, 0.25).fingers == 4
    with pytest.raises(switch_ron.MeasureError, match="no split into equal fingers"):
        switch_ron._swept("switch_sweep", 40.045, 0.25)
    with pytest.raises(switch_ron.MeasureError, match="no split into equal fingers"):
        switch_ron.fewest_fingers(0.5)


def _figures(residue, ratio, extracted=None, share=None, share_ratio=1.2, share_extracted=None):
    reset = {"residue": {"worst": residue, "time_constant_ratio": ratio}}
    if extracted is not None:
        reset["extracted_residue"] = {"worst": extracted}
    share = 0.5 * switch_ron.SHARE_LIMIT if share is None else share
    figures = {"time_constant": share / share_ratio, "simulated": share, "ratio": share_ratio}
    if share_extracted is not None:
        figures["extracted"] = {"simulated": share_extracted}
    return {"cells": {switch_ron.RESET.name: reset, switch_ron.SHARE.name: {"share": figures}}}


def test_failures_at_and_past_limits():
    limit, agreement = switch_ron.RESIDUE_LIMIT, switch_ron.AGREEMENT
    assert switch_ron.failures(_figures(limit, agreement, extracted=-limit)) == []
    assert switch_ron.failures(_figures(0.005, 1 / agreement)) == []
    assert "over the limit" in switch_ron.failures(_figures(limit + 1e-4, 1.0))[0]
    assert "over the limit" in switch_ron.failures(_figures(-limit - 1e-4, 1.0))[0]
    assert "extracted residue" in switch_ron.failures(_figures(0.005, 1.0, extracted=limit + 1e-4))[0]
    assert "RC estimate" in switch_ron.failures(_figures(0.005, agreement + 0.01))[0]
    assert "RC estimate" in switch_ron.failures(_figures(0.005, 1 / agreement - 0.01))[0]


def test_share_failures_at_and_past_limits():
    limit, agreement = switch_ron.SHARE_LIMIT, switch_ron.AGREEMENT
    assert switch_ron.failures(_figures(0.005, 1.0, share=limit, share_extracted=limit)) == []
    assert switch_ron.failures(_figures(0.005, 1.0, share=limit * 1.001)) == [
        f"simulated share time constant {limit * 1.001e12:.1f} ps is over the limit {limit * 1e12:.1f} ps"]
    assert "extracted share" in switch_ron.failures(_figures(0.005, 1.0, share_extracted=limit * 1.001))[0]
    assert "(R_S4 + R_S6) Cs / 2" in switch_ron.failures(_figures(0.005, 1.0, share_ratio=agreement + 0.01))[0]
    assert "(R_S4 + R_S6) Cs / 2" in switch_ron.failures(_figures(0.005, 1.0, share_ratio=1 / agreement - 0.01))[0]

    # the formula alone past the limit
    found = switch_ron.failures(_figures(0.005, 1.0, share=limit, share_ratio=0.99))
    assert found == [f"share time constant {limit / 0.99 * 1e12:.1f} ps is over the limit {limit * 1e12:.1f} ps"]


# ------------------------------------------------------------------------------
# Runner failures and the short run
# ------------------------------------------------------------------------------

def test_missing_bench_and_field():
    with pytest.raises(switch_ron.MeasureError, match="is missing"):
        switch_ron.render("switch_absent.cir")
    with pytest.raises(switch_ron.MeasureError, match="does not fill"):
        switch_ron.render("switch_ron.cir", cell="switch")


def test_bad_extracted_netlist(tmp_path):
    with pytest.raises(switch_ron.MeasureError, match="is missing"):
        switch_ron.residue(switch_ron.RESET, folder=tmp_path, extracted=tmp_path / "absent.spice")
    other = tmp_path / "other.spice"
    other.write_text(".subckt switch_pair_other ap bp an bn on off vdd vss\n.ends\n")
    with pytest.raises(switch_ron.MeasureError, match="no subcircuit switch_pair_reset"):
        switch_ron.residue(switch_ron.RESET, folder=tmp_path, extracted=other)


def test_wiring_capacitance(tmp_path):
    totals = switch_ron.wiring(CASES / "wiring.spice", "switch_pair_reset")
    assert totals["ap"] * 1e15 == pytest.approx(4.5 + 0.75 + 2.0)
    assert totals["bp"] * 1e15 == pytest.approx(4.5 + 1.25)
    with pytest.raises(switch_ron.MeasureError, match="not found"):
        switch_ron.wiring(CASES / "wiring.spice", "switch_pair_integrate")
    with pytest.raises(switch_ron.MeasureError, match="is missing"):
        switch_ron.wiring(tmp_path / "absent.spice", "switch_pair_reset")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt switch_pair_reset ap bp\nCw0 ap bp lots\n.ends switch_pair_reset\n")
    with pytest.raises(switch_ron.MeasureError, match="cannot read"):
        switch_ron.wiring(garbled, "switch_pair_reset")


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(switch_ron.MeasureError, match="not on PATH"):
        switch_ron.on_resistance(switch_ron.RESET, switch_ron.TYPICAL, tmp_path)


def test_reset_residue_agrees_with_rc(tmp_path):
    corner = switch_ron.SIZING_CORNER
    ron = switch_ron.on_resistance(switch_ron.RESET, corner, tmp_path)
    side, residue = switch_ron.worst(switch_ron.residue(switch_ron.RESET, corner, tmp_path))
    assert 0 < residue <= switch_ron.RESIDUE_LIMIT
    assert (tmp_path / f"{switch_ron.RESET.name}_reset_{corner.name}" / ".spiceinit").is_file()

    # a resistance off by two would fall outside the band
    ratio = switch_ron.time_constant_ratio(residue, ron)
    assert 1 / switch_ron.AGREEMENT < ratio < switch_ron.AGREEMENT
    assert not 1 / switch_ron.AGREEMENT < switch_ron.time_constant_ratio(residue, 2 * ron) < switch_ron.AGREEMENT
    assert not 1 / switch_ron.AGREEMENT < switch_ron.time_constant_ratio(residue, ron / 2) < switch_ron.AGREEMENT


def test_share_agrees_with_the_formula(tmp_path):
    corner, level = switch_ron.SIZING_CORNER, max(switch_ron.LEVELS)
    ron = switch_ron.on_resistance(switch_ron.SHARE, corner, tmp_path, level)
    simulated = switch_ron.simulated_share(switch_ron.SHARE, level, corner, tmp_path)

    # the switches' own junctions add to Cs, so the simulation runs slower than the formula
    ratio = simulated / switch_ron.share_time_constant(ron, ron)
    assert 1.0 < ratio < switch_ron.AGREEMENT

    # a resistance off by two would fall outside the band
    for wrong in (2 * ron, ron / 2):
        ratio = simulated / switch_ron.share_time_constant(wrong, wrong)
        assert not 1 / switch_ron.AGREEMENT <= ratio <= switch_ron.AGREEMENT
    assert simulated <= switch_ron.SHARE_LIMIT
