# ------------------------------------------------------------------------------
# test_clock_layout.py    clock generator rows, routing and refusals
# ------------------------------------------------------------------------------

from dataclasses import replace
from pathlib import Path
from random import Random

import klayout.db as kdb
import pytest

from havsampler import cells, pdk
from havsampler.blocks import clock_generator, clock_layout
from havsampler.checks import rings
from havsampler.primitives import ParameterError

import casebuild

CASES = casebuild.CASES / "clock_layout"
SMALL = clock_layout.ClockLayoutParams(name="clock_small", netlist=str(CASES / "small.v"), rows=2)
ROW = clock_layout.ROW / 1000


# ------------------------------------------------------------------------------
# Parameters and netlists
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("params, words", [
    (replace(SMALL, kit="nokit"), ["clock_small:", "kit 'nokit'", "ihp-sg13g2"]),
    (replace(SMALL, rows=0), ["rows = 0", "at least 1"]),
    (replace(SMALL, rows=True), ["rows = True", "whole number"]),
    (replace(SMALL, snake=1), ["snake = 1", "True or False"]),
    (replace(SMALL, moves=-1), ["moves = -1", "at least 0"]),
    (replace(SMALL, moves=True), ["moves = True", "whole number"]),
    (replace(SMALL, spread_limit=-1), ["spread_limit = -1", "at least 0"]),
    (replace(SMALL, ring_margin=0.495), ["ring_margin = 0.495 um", "below 0.5 um"]),
    (replace(SMALL, ring_margin=1.002), ["ring_margin = 1.002 um", "off the 0.005 um grid"]),
    (replace(SMALL, ring_width=0.775), ["ring_width = 0.775 um", "tap minimum 0.78 um"]),
    (replace(SMALL, pinned=[(0, ("u_y_b",))]), ["pinned = [", "tuple of (row, names)"]),
    (replace(SMALL, pinned=((0, "u_y_b"),)), ["pinned entry (0, 'u_y_b')", "not (row, tuple of names)"]),
    (replace(SMALL, pinned=((2, ("u_y_b",)),)), ["pinned row 2", "not one of the 2 rows"]),
    (replace(SMALL, pinned=((-1, ("u_y_b",)),)), ["pinned row -1", "not one of the 2 rows"]),
    (replace(SMALL, pinned=((0, ("u_y_b",)), (0, ("u_n2",)))), ["pinned row 0 is given twice"]),
    (replace(SMALL, pinned=((0, ()),)), ["pinned row 0 names no instance"]),
    (replace(SMALL, pinned=((0, ("u_y_b",)), (1, ("u_y_b",)))), ["pinned instance 'u_y_b'", "given twice"]),
    (replace(SMALL, pinned=((0, ("u_spare",)),)), ["clock_small: pinned instance u_spare is not in the netlist"]),
    (replace(SMALL, pinned=((0, ("u_y_b",)), (1, ("u_n2",)))), ["rows that are not pinned"]),
])
def test_parameter_refusals(params, words):
    with pytest.raises(ParameterError) as refused:
        clock_layout.generate(params)
    for word in words:
        assert word in str(refused.value)


@pytest.mark.parametrize("case, words", [
    ("missing_cell", ["instance u_n2", "cell sg13g2_or2_9", "kit's GDS", "lacks"]),
    ("wrong_pin", ["instance u_y_b", "sg13g2_inv_1 has no pin Z"]),
    ("single_pin", ["net n3", "single pin u_y_b.A", "no port"]),
    ("unused_port", ["port spare", "no cell pin"]),
    ("garbled", ["not closed by a semicolon"]),
    ("absent", ["absent.v: no such netlist"]),
])
def test_netlist_refusals(case, words):
    with pytest.raises(ParameterError) as refused:
        clock_layout.generate(replace(SMALL, netlist=str(CASES / f"{case}.v")))
    for word in words:
        assert word in str(refused.value)


def test_rows_limit():
    clock_layout.generate(replace(SMALL, rows=4))
    with pytest.raises(ParameterError, match="rows = 5 is more than the 4 instances"):
        clock_layout.generate(replace(SMALL, rows=5))


def test_kit_without_its_cells(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "klayout").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ParameterError, match="sg13g2_stdcell.gds is missing"):
        clock_layout.generate(SMALL)


def test_lef_directions(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text("MACRO a\n  PIN X\n    DIRECTION OUTPUT ;\n  END X\n  PIN A\n    DIRECTION INPUT ;\n"
                    "  END A\nEND a\nMACRO b\n  PIN Y\n  END Y\nEND b\n")
    assert clock_layout.read_directions(path) == {"a": {"X": "OUTPUT", "A": "INPUT"}, "b": {}}


def test_balanced_rows():
    assert clock_layout.balanced_rows([4, 4, 2, 2, 4], 2) == [(0, 2), (2, 5)]
    assert clock_layout.balanced_rows([1, 9, 1], 3) == [(0, 1), (1, 2), (2, 3)]
    assert clock_layout.balanced_rows([5], 2) == [(0, 1)]


def test_widened():
    assert clock_layout.widened((1, 1), 3) == (1, 2)
    assert clock_layout.widened((1, 2), 3) == (0, 2)
    assert clock_layout.widened((0, 2), 3) is None


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

ROW_NM = clock_layout.ROW


@pytest.mark.parametrize("port, right, length", [
    (None, 8000, 2000 + 3000 + ROW_NM),                  # trunks 2.0 and 0 um, 3.0 um to the riser
    ("output", 8000, 2000 + 2900 + 3000 + ROW_NM),       # the upper trunk on to the right edge
    ("input", 8000, 2100 + 3000 + ROW_NM),               # the lower trunk from the left edge at 0
])
def test_routed_length(port, right, length):
    pins = ((0, 100), (1, 100), (2, 100))
    x, rows = [0, 2000, 5000], [0, 0, 1]
    assert clock_layout.routed_length(pins, port, x, rows, 0, right) == length


@pytest.mark.parametrize("start", [
    [[0, 3], [1, 4], [2, 5]],           # the chain scattered over three rows
    [[0, 1, 3], [2], [4, 5]],           # the first row 1.44 um past the limit
])
def test_anneal_keeps_rows_within_the_limit(start):
    # a chain of six instances
    widths = (960, 1920, 960, 1920, 960, 1920)
    nets = tuple(((first, 0), (first + 1, 0)) for first in range(5))
    wiring = clock_layout.Wiring(widths, nets, (None,) * 5)
    limit = 3360
    found = clock_layout.anneal(wiring, start, limit, 0, limit, moves=2000, seed=3)
    assert found == clock_layout.anneal(wiring, start, limit, 0, limit, moves=2000, seed=3)
    assert sorted(sum(found, [])) == list(range(6))
    assert all(run and sum(widths[instance] for instance in run) <= limit for run in found)
    assert clock_layout.wirelength(wiring, found, 0, limit) < clock_layout.wirelength(wiring, start, 0, limit)


def _half_perimeter(placement, netlist, labels, outputs):
    """Half-perimeter wirelength in um, pins at their kit labels, inputs at x = 0, outputs at the row end."""
    points = {}
    for row, slot in placement.slots():
        if slot.instance is not None:
            for pin, net in slot.instance.pins.items():
                points.setdefault(net, []).append((slot.x / 1000 + labels[(slot.instance.cell, pin)][0], row))
    total = 0
    for net, found in points.items():
        xs, rows = [x for x, _ in found], [row for _, row in found]
        if net in netlist.ports:
            xs.append(placement.width / 1000 if net in outputs else 0)
        total += max(xs) - min(xs) + (max(rows) - min(rows)) * ROW
    return total


def test_placement_repeats_and_shortens_the_nets(tmp_path):
    # the library's netlist unpinned, its cells in a fixed shuffled order
    text = (Path(__file__).resolve().parents[1] / cells.CLOCK.netlist).read_text()
    lines = text.splitlines()
    cells_at = [index for index, line in enumerate(lines) if line.strip().startswith("sg13g2_")]
    shuffled = [lines[index] for index in cells_at]
    Random(5).shuffle(shuffled)
    for index, line in zip(cells_at, shuffled):
        lines[index] = line
    (tmp_path / "shuffled.v").write_text("\n".join(lines) + "\n")
    params = replace(cells.CLOCK, netlist=str(tmp_path / "shuffled.v"), rows=8, pinned=())

    kit = clock_layout.Kit(pdk.KIT)
    netlist, nets = clock_layout.read_netlist(params, kit)
    placed = [clock_layout.place(params, kit, netlist, nets) for _ in range(2)]
    order = clock_layout.place(replace(params, moves=0), kit, netlist, nets)
    names = [[[slot.instance.name for slot in run if slot.instance is not None] for run in placement.rows]
             for placement in placed]
    assert names[0] == names[1]
    assert sorted(sum(names[0], [])) == sorted(instance.name for instance in netlist.instances)
    assert len(names[0]) == params.rows

    directions = clock_layout.read_directions(pdk.kit_root() / clock_layout.KIT_LEF)
    outputs = {net for instance in netlist.instances for pin, net in instance.pins.items()
               if directions[instance.cell][pin] == "OUTPUT"}
    labels = _kit_labels()
    ordered = _half_perimeter(order, netlist, labels, outputs)
    assert _half_perimeter(placed[0], netlist, labels, outputs) < 0.75 * ordered
    assert order.length == order.start_length == placed[0].start_length
    assert placed[0].length < order.length


# ------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------

LAYOUTS = {
    "small_1": replace(SMALL, rows=1),
    "small_3": replace(SMALL, rows=3, snake=True),
    "library": cells.CLOCK,
}


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clock_layout")
    return {key: casebuild.built_layout(clock_layout.generate(params), folder / f"{key}.gds")
            for key, params in LAYOUTS.items()}


def _kit_labels():
    """Label points of the kit cells' pins, in um in each cell's frame."""
    layout = kdb.Layout()
    layout.read(str(pdk.kit_root() / clock_layout.KIT_GDS))
    found = {}
    for cell in layout.each_cell():
        texts = cell.begin_shapes_rec(layout.layer(*pdk.text_layer("Metal1")))
        while not texts.at_end():
            shape = texts.shape()
            if shape.is_text():
                point = shape.dtext.transformed(texts.dtrans())
                found[(cell.name, shape.text_string)] = (point.x, point.y)
            texts.next()
    return found


def _top_labels(layout, metal):
    """Labels on METAL in the top cell alone, leaving out those of the kit cells."""
    shapes = layout.top_cell().shapes(layout.layer(*pdk.text_layer(metal)))
    return {shape.text_string: shape.dtext for shape in shapes.each() if shape.is_text()}


def _connectivity(path):
    """Flat Metal1 to Metal4 connectivity of a built layout and its probe layers."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    layout.flatten(top.cell_index(), -1, True)
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.layer(*pdk.layer(name)), name)
              for name in ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")}
    for name in ("Metal1", "Metal2", "Metal3", "Metal4"):
        extractor.connect(layers[name])
    for below, cut, above in (("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"),
                              ("Metal3", "Via3", "Metal4")):
        extractor.connect(layers[below], layers[cut])
        extractor.connect(layers[cut], layers[above])
    extractor.extract_netlist()

    def probe(name, x, y):
        net = extractor.probe_net(layers[name], kdb.DPoint(x, y))
        assert net is not None, f"no {name} at ({x:.3f}, {y:.3f})"
        return net.cluster_id

    return probe


@pytest.mark.parametrize("key", list(LAYOUTS))
def test_every_pin_on_its_net(layouts, key):
    primitive, layout, path = layouts[key]
    netlist = clock_generator.parse_netlist(primitive.params.netlist)
    labels = _kit_labels()
    probe = _connectivity(path)
    places = {name: (cell, x, row) for name, cell, x, row in primitive.facts["placement"]}
    assert sorted(places) == sorted(instance.name for instance in netlist.instances)

    # each pin's Metal1, found from the kit's label, on the net's routing
    found = {}
    for instance in netlist.instances:
        cell, x, row = places[instance.name]
        assert cell == instance.cell
        for pin, net in instance.pins.items():
            label_x, label_y = labels[(cell, pin)]
            y = (row + 1) * ROW - label_y if row % 2 else row * ROW + label_y
            found.setdefault(net, set()).add(probe("Metal1", x + label_x, y))
    for net, clusters in found.items():
        assert len(clusters) == 1, f"net {net} is open"
    clusters = [next(iter(clusters)) for clusters in found.values()]
    assert len(set(clusters)) == len(clusters), "two nets are shorted"

    # port labels on the nets they name, supplies apart from all
    for name, text in casebuild.labels(layout, "Metal3").items():
        assert probe("Metal3", text.x, text.y) == next(iter(found[name]))
    supplies = {name: probe("Metal1", text.x, text.y) for name, text in _top_labels(layout, "Metal1").items()}
    assert sorted(supplies) == ["vddd", "vss"]
    assert len(set(supplies.values()) | set(clusters)) == len(clusters) + 2


@pytest.mark.parametrize("key", list(LAYOUTS))
def test_ports_at_the_edges(layouts, key):
    primitive, layout, _ = layouts[key]
    netlist = clock_generator.parse_netlist(primitive.params.netlist)
    left, bottom, right, top = primitive.facts["rings"][0]["outer"]
    width = primitive.facts["rings"][0]["width"]
    labels = casebuild.labels(layout, "Metal3")
    assert sorted(labels) == sorted(netlist.ports)
    directions = clock_layout.read_directions(pdk.kit_root() / clock_layout.KIT_LEF)
    outputs = {net for instance in netlist.instances for pin, net in instance.pins.items()
               if directions[instance.cell][pin] == "OUTPUT"}
    for name, text in labels.items():
        edge = right - width / 2 if name in outputs else left + width / 2
        assert text.x == pytest.approx(edge, abs=pdk.GRID), name
        assert bottom < text.y < top
    pins = casebuild.region(layout, "Metal3", pdk.PIN_DATATYPE)
    assert pins.count() == len(netlist.ports)


@pytest.mark.parametrize("key", list(LAYOUTS))
def test_ring_and_netlist(layouts, key):
    primitive, _, path = layouts[key]
    assert rings.check(path, primitive.facts) == []
    netlist = clock_generator.parse_netlist(primitive.params.netlist)
    lines = primitive.spice.splitlines()
    header = next(line for line in lines if line.startswith(".subckt"))
    assert header.split()[1:] == [primitive.name, *netlist.ports, "vddd", "vss"]
    assert primitive.ports == [*netlist.ports, "vddd", "vss"]
    body = lines[lines.index(header):lines.index(f".ends {primitive.name}")]
    assert len([line for line in body if line.startswith("X")]) == len(netlist.instances)


def test_rows_of_equal_width(layouts):
    primitive, layout, _ = layouts["library"]
    assert primitive.facts["rows"] == cells.CLOCK.rows
    assert primitive.facts["instances"] == len(clock_generator.parse_netlist(cells.CLOCK.netlist).instances)
    outline = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(189, 4))).merged()
    assert outline.count() == 1 and outline.is_box()
    assert outline.bbox().height() * layout.dbu == pytest.approx(cells.CLOCK.rows * ROW)


def _pinned_places(placement):
    """(row, distance from the right edge in nm) of every pinned instance."""
    return {slot.instance.name: (row, placement.width - slot.x) for row, slot in placement.slots() if slot.pinned}


def test_pinned_rows_hold_their_cells_at_the_edge():
    kit = clock_layout.Kit(pdk.KIT)
    netlist, nets = clock_layout.read_netlist(cells.CLOCK, kit)
    placement = clock_layout.place(cells.CLOCK, kit, netlist, nets)
    for row, names in cells.CLOCK.pinned:
        run = [slot for slot in placement.rows[row] if slot.instance is not None]
        assert [slot.instance.name for slot in run] == list(names)
        assert all(slot.pinned for slot in run)
        assert run[-1].x + run[-1].cell.width == placement.width
        assert all(left.x + left.cell.width == right.x for left, right in zip(run, run[1:]))


def test_an_edit_of_a_gate_moves_no_pinned_cell(tmp_path):
    # one inverter of the rows that are not pinned, a size larger
    netlist = tmp_path / "clock_generator.v"
    text = (Path(__file__).resolve().parents[1] / cells.CLOCK.netlist).read_text()
    edited = text.replace("sg13g2_inv_1    u_rst_b", "sg13g2_inv_2    u_rst_b")
    assert edited != text
    netlist.write_text(edited)
    kit = clock_layout.Kit(pdk.KIT)
    places = []
    for params in (cells.CLOCK, replace(cells.CLOCK, netlist=str(netlist))):
        found, nets = clock_layout.read_netlist(params, kit)
        places.append(_pinned_places(clock_layout.place(params, kit, found, nets)))
    assert places[0] == places[1]
    assert len(places[0]) == sum(len(names) for _, names in cells.CLOCK.pinned)


def test_spread_limit():
    # three rows of the library's netlist need fill sites for pin access
    params = replace(cells.CLOCK, rows=3, pinned=())
    primitive = clock_layout.generate(params)
    spreads = primitive.facts["spreads"]
    assert spreads > 0
    with pytest.raises(ParameterError, match=f"by {spreads - 1} fill sites"):
        clock_layout.generate(replace(params, spread_limit=spreads - 1))
    again = clock_layout.generate(replace(params, spread_limit=spreads))
    assert again.facts["placement"] == primitive.facts["placement"]


@pytest.mark.parametrize("key", list(LAYOUTS))
def test_wires_keep_their_space(layouts, key):
    _, layout, _ = layouts[key]
    for metal in ("Metal2", "Metal3", "Metal4"):
        width, space = (round(value * 1000) for value in pdk.METAL_RULES[metal])
        wires = casebuild.region(layout, metal)
        assert wires.width_check(width).count() == 0, metal
        assert wires.space_check(space).count() == 0, metal
        assert all(polygon.area() >= 144000 for polygon in wires.each()), metal
    cuts = casebuild.region(layout, "Via1") + casebuild.region(layout, "Via2") + casebuild.region(layout, "Via3")
    assert all(polygon.bbox().width() == polygon.bbox().height() == 190 for polygon in cuts.each())
