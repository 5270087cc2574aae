# ------------------------------------------------------------------------------
# test_gm_stage_layout.py    gm-stage layout: refusals, floorplan and ports
# ------------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from havsampler import pdk
from havsampler.blocks import gm_stage as schematic
from havsampler.blocks import gm_stage_layout as layout

RECORD = Path(__file__).parent / "cases" / "gm_stage" / "record.json"


def record():
    return json.loads(RECORD.read_text())


def device(data, name):
    return next(entry for entry in data["devices"] if entry["name"] == name)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    """Device cells shared by every test of the module, so the kit's PCells are built once."""
    return tmp_path_factory.mktemp("gm_stage_layout")


@pytest.fixture
def draw(folder, tmp_path):
    def drawing(data, **fields):
        path = tmp_path / "record.json"
        path.write_text(json.dumps(data))
        return layout.generate(layout.GmStageLayoutParams(record=str(path), **fields), device_folder=folder / "devices")
    return drawing


@pytest.fixture(scope="module")
def drawn(folder):
    return layout.generate(layout.GmStageLayoutParams(record=str(RECORD)), device_folder=folder / "devices")


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_kit_other_than_the_kit_is_refused(draw):
    with pytest.raises(layout.LayoutError, match="kit 'nokit' is not supported"):
        draw(record(), kit="nokit")


def test_missing_record_is_refused(tmp_path):
    with pytest.raises(layout.LayoutError, match="no sizing record"):
        layout.generate(layout.GmStageLayoutParams(record=str(tmp_path / "none.json")))


def test_garbled_record_is_refused(tmp_path):
    path = tmp_path / "record.json"
    path.write_text("{ devices")
    with pytest.raises(layout.LayoutError, match="not JSON"):
        layout.generate(layout.GmStageLayoutParams(record=str(path)))


@pytest.mark.parametrize("change, words", [
    (lambda data: data["devices"].remove(device(data, "MB7")), "the record lacks MB7"),
    (lambda data: device(data, "M3a").update(l_um=0.1), "M3a: length 0.1 um is below the kit minimum"),
    (lambda data: device(data, "MC1a").update(fingers=8, w_um=14.48), "MC1a and MC2a differ in fingers"),
])
def test_what_the_schematic_refuses_the_layout_refuses(draw, change, words):
    data = record()
    change(data)
    with pytest.raises(schematic.SchematicError, match=words):
        schematic.sized(data) and [schematic.pair_params(pair, schematic.sized(data)) for pair in schematic.PAIRS]
    with pytest.raises(layout.LayoutError, match=words):
        draw(data)


def test_finger_below_the_primitive_is_refused_by_name(draw):
    data = record()
    device(data, "MB5").update(w_um=0.995, finger_um=0.995)
    schematic.sized(data)
    with pytest.raises(layout.LayoutError, match="MB5 cannot be placed by the transistor primitive: .*at least 1.0 um"):
        draw(data)


def test_finger_at_the_primitive_limit_is_drawn(draw):
    data = record()
    device(data, "MB5").update(w_um=1.0, finger_um=1.0)
    assert draw(data).facts["fingers"] > 0


def test_shared_device_that_does_not_split_is_refused(draw):
    data = record()
    tail = device(data, "M0")
    tail.update(fingers=tail["fingers"] + 1, w_um=round(tail["finger_um"] * (tail["fingers"] + 1), 3))
    with pytest.raises(layout.LayoutError, match=r"M0: 27 fingers do not split into 2 equal parts"):
        draw(data)


def test_device_of_the_wrong_kind_for_its_row_is_refused(draw):
    data = record()
    device(data, "MB7").update(model="sg13_lv_pmos")
    with pytest.raises(layout.LayoutError, match="MB7 is a PMOS device in the NMOS row"):
        draw(data)
    data = record()
    device(data, "MB9").update(model="sg13_lv_nmos")
    with pytest.raises(layout.LayoutError, match="MB9 is an NMOS device in the n-well island on vdda"):
        draw(data)


def test_bulk_other_than_the_island_is_refused(draw):
    data = record()
    device(data, "MA1a")["nets"]["b"] = "vdda"
    with pytest.raises(layout.LayoutError, match="MA1a: bulk vdda differs from its n-well island on sa"):
        draw(data)


# ------------------------------------------------------------------------------
# Mirror ratios
# ------------------------------------------------------------------------------

def mirrors(data):
    return layout.check_mirrors(data, schematic.sized(data))


def refit(data, name, fingers=None, finger=None):
    entry = device(data, name)
    fingers = entry["fingers"] if fingers is None else fingers
    finger = entry["finger_um"] if finger is None else finger
    entry.update(fingers=fingers, finger_um=finger, w_um=round(fingers * finger, 6))


def test_committed_record_keeps_every_mirror_ratio():
    data = record()
    found = mirrors(data)
    assert sorted(map(sorted, found)) == sorted(sorted(mirror["devices"]) for mirror in data["fingers"]["mirrors"])
    assert ["M3a", "M3b", "MB3", "MB8", "MB10"] in found


def test_mirror_scaled_as_a_whole_is_accepted():
    data = record()
    for name, fingers in (("MCTa", 4), ("MCTb", 4), ("MB7", 2)):
        refit(data, name, fingers, round(device(data, name)["finger_um"] / 2, 6))
    assert ["MCTa", "MCTb", "MB7"] in mirrors(data)


@pytest.mark.parametrize("name, step, off", [
    ("MB3", +1, "MB3 breaks"),
    ("M3a", +1, "M3a breaks"),
    ("M3a", -1, "M3a breaks"),
    ("MB7", +1, "MB7 breaks"),
])
def test_member_one_finger_off_is_refused_by_name(name, step, off):
    data = record()
    refit(data, name, device(data, name)["fingers"] + step)
    with pytest.raises(layout.LayoutError, match=rf"{off} the current ratio of the mirror of .*\(gate"):
        mirrors(data)


def test_two_members_that_disagree_are_both_named():
    data = record()
    refit(data, "MA3a", 2)
    with pytest.raises(layout.LayoutError, match=r"MA3a and MA4a break the current ratio .*MA3a 2 for 5 uA, "
                                                 r"MA4a 1 for 5 uA"):
        mirrors(data)
    data = record()
    refit(data, "MA4a", 2)
    with pytest.raises(layout.LayoutError, match=r"MA3a and MA4a break the current ratio"):
        mirrors(data)


def test_member_one_grid_step_wider_is_refused_by_name():
    data = record()
    refit(data, "MB3", finger=round(device(data, "MB3")["finger_um"] + pdk.GRID, 6))
    with pytest.raises(layout.LayoutError, match=r"mirror of M3a, M3b, MB3, MB8 and MB10 \(gate vbn, source vss\) "
                                                 r"holds fingers of more than one width \(1.78 um in M3a, M3b, "
                                                 r"MB8 and MB10; 1.785 um in MB3\)"):
        mirrors(data)


def test_merge_that_breaks_a_ratio_is_not_drawn(draw):
    data = record()
    refit(data, "MB6", 2)
    with pytest.raises(layout.LayoutError, match="MB6 breaks the current ratio"):
        draw(data)


@pytest.mark.parametrize("value, words", [
    ("5 uA", "MB8: current_ua '5 uA' is not a number"),
    (None, "MB8: current_ua None is not a number"),
    (0.0, "MB8: current_ua 0.0 must be above zero"),
])
def test_garbled_current_is_refused(value, words):
    data = record()
    device(data, "MB8")["current_ua"] = value
    with pytest.raises(layout.LayoutError, match=words):
        mirrors(data)
    del device(data, "MB8")["current_ua"]
    with pytest.raises(layout.LayoutError, match="MB8: the record gives no current_ua"):
        mirrors(data)


# ------------------------------------------------------------------------------
# Floorplan and ports
# ------------------------------------------------------------------------------

def test_lanes_refuse_a_span_too_short():
    assert layout._lanes(0.0, 1.29, 3) == [0.145, 0.645, 1.145]
    with pytest.raises(layout.LayoutError, match="3 lanes do not fit"):
        layout._lanes(0.0, 1.28, 3)


def test_every_port_is_labelled_on_metal5_at_the_top_edge(drawn):
    (_, _), (_, top) = drawn.cell.bounding_box()
    layer, datatype = pdk.pin_layer("Metal5")
    labels = {label.text: label.origin for label in drawn.cell.labels
              if (label.layer, label.texttype) == (layer, datatype)}
    assert sorted(labels) == sorted(schematic.PORTS)
    for name, (_, y) in labels.items():
        assert top - y <= layout.RING_WIDTH, name


def test_mirror_ports_stand_at_mirrored_x(drawn):
    layer, datatype = pdk.pin_layer("Metal5")
    x = {label.text: label.origin[0] for label in drawn.cell.labels
         if (label.layer, label.texttype) == (layer, datatype)}
    assert x["voutp"] == pytest.approx(-x["voutn"])
    assert x["vinp"] == pytest.approx(-x["vinn"])
    assert x["voutp"] != pytest.approx(x["voutn"])


def test_halves_are_mirror_images(drawn):
    boxes = {}
    for reference in drawn.cell.references:
        (x0, y0), (x1, y1) = reference.bounding_box()
        boxes[reference.cell.name] = (x0, y0, x1, y1)
    for left, right in (("M5a", "M5b"), ("M3a", "M3b"), ("MA1a", "MA1b"), ("M0_0", "M0_1")):
        a, b = boxes[f"gm_stage_{left}"], boxes[f"gm_stage_{right}"]
        assert (a[0], a[1], a[2], a[3]) == pytest.approx((-b[2], b[1], -b[0], b[3])), (left, right)


def test_rings_cover_the_block_and_each_island(drawn):
    rings = drawn.facts["rings"]
    kinds = sorted((ring["kind"], ring["net"]) for ring in rings)
    assert kinds.count(("ntap", "vdda")) == 2
    assert ("ntap", "sa") in kinds and ("ntap", "sb") in kinds and ("ntap", "well") in kinds
    outer = max(rings, key=lambda ring: (ring["outer"][2] - ring["outer"][0]))
    assert (outer["kind"], outer["net"]) == ("ptap", "vss")
    (x0, y0), (x1, y1) = drawn.cell.bounding_box()
    # the ring's implant reaches past its diffusion
    assert outer["outer"] == pytest.approx([x0, y0, x1, y1], abs=pdk.PSD_ACTIV_ENCLOSURE + 1e-6)


def test_netlist_is_the_schematic(drawn, folder):
    assert drawn.spice == schematic.netlist(record(), schematic.primitives(folder / "devices"), str(RECORD))


def test_finger_count_is_the_record(drawn):
    assert drawn.facts["fingers"] == sum(entry["fingers"] for entry in record()["devices"])


def test_cmfb_nodes_run_beside_no_bias_line(drawn):
    rows = drawn.facts["rows"]
    for index, row in enumerate(rows):
        if not set(row) & set(layout.CMFB):
            continue
        for neighbour in rows[max(index - 1, 0):index + 2]:
            assert not set(neighbour) & set(layout.BIAS), (index, row, neighbour)
    for net in layout.SHIELDED:
        index = next(number for number, row in enumerate(rows) if net in row)
        beside = rows[max(index - 1, 0):index + 2]
        assert any(set(row) & set(layout.POWER) for row in beside), net


@pytest.mark.parametrize("rows, words", [
    ([["csense"], ["xn"]], "CMFB node csense runs in the row beside row 1 with bias line xn"),
    ([["xn"], ["csense"]], "CMFB node csense runs in the row beside row 0 with bias line xn"),
    ([["vdda"], ["ca", "vbt"]], "CMFB node ca shares its row with bias line vbt"),
    ([["fa"], ["vcmfb", "cb"], ["vbn", "ibias"]], "CMFB node cb and vcmfb runs in the row beside row 2 with bias "
                                                   "line ibias and vbn"),
])
def test_cmfb_node_beside_a_bias_line_is_refused(rows, words):
    with pytest.raises(layout.LayoutError, match=words):
        layout.check_rows([[(net, 0.0, 1.0) for net in row] for row in rows])


def test_cmfb_node_a_row_away_from_a_bias_line_is_accepted():
    layout.check_rows([[(net, 0.0, 1.0)] for net in ("csense", "vdda", "xn", "vss", "vcmfb")])


def test_port_track_grows_to_its_riser_only_clear_of_its_row():
    tracks = {"vinp": [-2.5, -1.9, 0.0, 0.29], "xn": [-10.0, -3.5, 0.0, 0.29], "vinn": [1.9, 2.5, 0.0, 0.29]}
    mates = {"vinp": ["xn", "vinn"], "xn": ["vinp", "vinn"], "vinn": ["vinp", "xn"]}
    # a riser at -3.1 ends its landing at -3.245, 0.255 um from xn; at -3.2 only 0.155 um is left
    assert layout._reaches("vinp", -3.1, tracks, mates)
    assert not layout._reaches("vinp", -3.2, tracks, mates)
    assert layout._reaches("vinp", -2.2, tracks, mates)
    assert layout._reaches("vinn", -1.5, tracks, mates)
    assert not layout._reaches("vinn", -1.6, tracks, mates)
