# ------------------------------------------------------------------------------
# test_differential_pair.py    differential pair generator and its layout
# ------------------------------------------------------------------------------

import dataclasses
import itertools
import re

import klayout.db as kdb
import pytest

from havsampler import pdk
from havsampler.checks import rings, wide_space
from havsampler.primitives import ParameterError, differential_pair

INPUT = differential_pair.DifferentialPairParams(
    name="differential_pair_input", kind="pmos", width=5.6, length=0.5, fingers=4)
CMFB = differential_pair.DifferentialPairParams(
    name="differential_pair_cmfb", kind="nmos", width=2.0, length=0.25, fingers=4)


def changed(**fields):
    return dataclasses.replace(INPUT, **fields)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("params, message", [
    (changed(width=0.0), "above zero"),
    (changed(width=-5.6), "above zero"),
    (changed(length=0.0), "above zero"),
    (changed(length=-0.5), "above zero"),
    (changed(width=5.602), "off the"),
    (changed(length=0.502), "off the"),
    (changed(length=0.125), "kit minimum"),
    (changed(width=1.495), "no room"),
    (changed(fingers=0), "at least one"),
    (changed(fingers=-4), "at least one"),
    (changed(fingers=4.0), "whole number"),
    (changed(fingers=2), "ABBA"),
    (changed(fingers=6), "ABBA"),
    (changed(kind="cmos"), "not built"),
    (changed(kit="nokit"), "nokit"),
])
def test_refusals(params, message):
    with pytest.raises(ParameterError, match=message):
        params.check()


@pytest.mark.parametrize("params", [changed(length=0.13), changed(width=1.5), changed(fingers=8), CMFB])
def test_limits_accepted(params):
    assert params.check() is params


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fingers", [4, 8, 12])
def test_placement_is_common_centroid(fingers):
    sides = differential_pair.placement(changed(fingers=fingers))
    assert sides[0] == sides[-1] == "D"
    assert "D" not in sides[1:-1]
    active = sides[1:-1]
    assert active == active[::-1]
    centres = {side: sum(index for index, value in enumerate(active) if value == side) / fingers for side in "AB"}
    assert centres["A"] == centres["B"]
    assert active.count("A") == active.count("B") == fingers


def test_placement_order():
    assert "".join(differential_pair.placement(INPUT)) == "DAABBBBAAD"
    assert "".join(differential_pair.placement(changed(fingers=8))) == "DAABBBBAAAABBBBAAD"


def test_drains_are_balanced():
    nets = differential_pair.diffusion_nets(changed(fingers=8))
    assert nets[0] == nets[-1] == "tail"
    assert nets.count("outp") == nets.count("outn")


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Both signed-off sizes, written to a scratch folder."""
    folder = tmp_path_factory.mktemp("differential_pair")
    found = {}
    for params in (INPUT, CMFB):
        primitive = differential_pair.generate(params, device_folder=folder / "devices")
        path = folder / f"{params.name}.gds"
        primitive.write_gds(path)
        found[params.name] = (primitive, Connectivity(path))
    return found


class Connectivity:
    """Nets of a flattened layout from diffusion, poly, contacts, Metal1, Via1 and Metal2, named by labels."""

    def __init__(self, path):
        self.path = path
        self.layout = kdb.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()
        self.network = network = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, self.top, []))

        def drawn_layer(name):
            return network.make_layer(self.layout.layer(*pdk.layer(name)), name)

        # diffusion is Activ outside the gates
        activ, poly = drawn_layer("Activ"), drawn_layer("GatPoly")
        self.gates = sorted((activ & poly).merged().each(), key=lambda polygon: polygon.bbox().center().x)
        diffusion = activ - poly
        network.register(diffusion, "diffusion")
        self.layers = layers = {"diffusion": diffusion, "poly": poly, "cont": drawn_layer("Cont"),
                                "metal1": drawn_layer("Metal1"), "via1": drawn_layer("Via1"),
                                "metal2": drawn_layer("Metal2")}

        # stack and labels
        for name in ("diffusion", "poly", "metal1", "metal2"):
            network.connect(layers[name])
        for lower, cut, upper in (("diffusion", "cont", "metal1"), ("poly", "cont", "metal1"),
                                  ("metal1", "via1", "metal2")):
            network.connect(layers[lower], layers[cut])
            network.connect(layers[cut], layers[upper])
        for metal in ("Metal1", "Metal2"):
            text = network.make_text_layer(self.layout.layer(*pdk.text_layer(metal)), f"{metal}_text")
            network.connect(layers[metal.lower()], text)
        network.extract_netlist()

    def region(self, name):
        return kdb.Region(self.top.begin_shapes_rec(self.layout.layer(*pdk.layer(name)))).merged()

    def net(self, layer, point):
        found = self.network.probe_net(self.layers[layer], point)
        return found.name if found else None

    def gate_nets(self):
        return [self.net("poly", gate.bbox().center()) for gate in self.gates]

    def diffusion_nets(self):
        """Net on each side of every gate, left to right, as (left, right)."""
        nets = []
        step = int(round(0.05 / self.layout.dbu))
        for gate in self.gates:
            box = gate.bbox()
            y = box.center().y
            nets.append((self.net("diffusion", kdb.Point(box.left - step, y)),
                         self.net("diffusion", kdb.Point(box.right + step, y))))
        return nets


@pytest.mark.parametrize("params", [INPUT, CMFB], ids=lambda params: params.name)
def test_gates_follow_the_pattern(drawn, params):
    primitive, drawing = drawn[params.name]
    sides = differential_pair.placement(params)
    expected = {"D": params.rail, "A": "inp", "B": "inn"}
    assert drawing.gate_nets() == [expected[side] for side in sides]


@pytest.mark.parametrize("params", [INPUT, CMFB], ids=lambda params: params.name)
def test_dummies_are_shorted_to_the_rail(drawn, params):
    _, drawing = drawn[params.name]
    nets = drawing.diffusion_nets()
    for left, right in (nets[0], nets[-1]):
        assert left == right == params.rail
    drains = {"A": "outn", "B": "outp"}
    for side, (left, right) in zip(differential_pair.placement(params)[1:-1], nets[1:-1]):
        assert sorted((left, right)) == sorted(("tail", drains[side]))


@pytest.mark.parametrize("params", [INPUT, CMFB], ids=lambda params: params.name)
def test_netlist_matches_layout(drawn, params):
    primitive, drawing = drawn[params.name]
    lines = [line.split() for line in primitive.spice.splitlines() if line.startswith("X")]
    assert not any(word.startswith("m=") for line in lines for word in line)
    assert all(line[5] == params.model for line in lines)

    def width(line):
        value = next(word for word in line if word.startswith("w="))
        return float(re.match(r"w=([0-9.]+)u$", value).group(1))

    dbu = drawing.layout.dbu
    gate_nets = drawing.gate_nets()
    for gate_net in ("inp", "inn"):
        drawn_widths = [gate.bbox().height() * dbu for gate, net in zip(drawing.gates, gate_nets) if net == gate_net]
        listed = [width(line) for line in lines if line[2] == gate_net]
        assert len(drawn_widths) == len(listed) == params.fingers
        assert sum(drawn_widths) == pytest.approx(sum(listed))
        assert sum(listed) == pytest.approx(params.fingers * params.width)
    lengths = {round(gate.bbox().width() * dbu, 3) for gate in drawing.gates}
    assert lengths == {params.length}


@pytest.mark.parametrize("params", [INPUT, CMFB], ids=lambda params: params.name)
def test_ports_are_labelled(drawn, params):
    primitive, drawing = drawn[params.name]
    header = next(line for line in primitive.spice.splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == primitive.ports == params.ports
    labels = {}
    for metal in ("Metal1", "Metal2"):
        index = drawing.layout.layer(*pdk.text_layer(metal))
        metal_region = drawing.region(metal)
        for shape in drawing.top.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                assert metal_region.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).count() == 1
                labels[shape.text.string] = metal
    assert sorted(labels) == sorted(params.ports)
    assert labels[params.rail] == "Metal1"


def test_ring_kind_follows_the_device(drawn):
    _, pmos = drawn[INPUT.name]
    _, nmos = drawn[CMFB.name]
    assert not pmos.region("NWell").is_empty()
    assert nmos.region("NWell").is_empty()
    assert pmos.net("metal1", pmos.region("Metal1").bbox().p1 + kdb.Vector(10, 10)) == INPUT.rail
    assert nmos.net("metal1", nmos.region("Metal1").bbox().p1 + kdb.Vector(10, 10)) == CMFB.rail


@pytest.mark.parametrize("params, kind", [(INPUT, "ntap"), (CMFB, "ptap")], ids=["pmos", "nmos"])
def test_ring_check_passes(drawn, params, kind):
    primitive, drawing = drawn[params.name]
    assert [ring["kind"] for ring in primitive.facts["rings"]] == [kind]
    assert rings.check(drawing.path, primitive.facts) == []


@pytest.mark.parametrize("params", [INPUT, CMFB], ids=["pmos", "nmos"])
def test_no_narrow_space_beside_wide_metal(drawn, params):
    _, drawing = drawn[params.name]
    assert wide_space.violations(drawing.path) == []


def test_straps_keep_grid_and_space_for_every_finger_width():
    from havsampler import pdk
    from havsampler.primitives import differential_pair, strap_tracks

    for steps, run in itertools.product(range(300, 1001), (0.5, 1.0, 1.005, 50.0)):
        finger = steps * pdk.GRID
        width, centres = strap_tracks(finger, differential_pair.TRACKS, differential_pair.TRACK_MIN,
                                      differential_pair.TRACK_MAX, run)
        space = pdk.metal_space("Metal2", width, run)
        assert all(b - a - width >= space - 1e-9 for a, b in zip(centres, centres[1:])), finger
        assert all(pdk.on_grid(centre - width / 2) and pdk.on_grid(centre + width / 2) for centre in centres), finger
        assert centres[0] - width / 2 >= -1e-9 and centres[-1] + width / 2 <= finger + 1e-9, finger
