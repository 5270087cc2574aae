# ------------------------------------------------------------------------------
# differential_pair.py    common-centroid MOS pair with end dummies
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import gdstk

from .. import devices, pdk
from . import ParameterError, Primitive, guard_ring, routing, strap_tracks, subckt

KINDS = ("pmos", "nmos")
MODELS = {"pmos": "sg13_lv_pmos", "nmos": "sg13_lv_nmos"}
RAILS = {"pmos": "well", "nmos": "bulk"}
RINGS = {"pmos": "ntap", "nmos": "ptap"}
SIDES = {"A": ("inp", "outn"), "B": ("inn", "outp")}
TAIL = "tail"

MIN_LENGTH = 0.13          # shortest low-voltage gate of the kit
PATTERN = "AABBBBAA"       # drain-sharing finger pairs in ABBA order
TRACKS = 3                 # Metal2 drain and source straps over the row
TRACK_MIN = 0.29           # one Via1 with 0.05 um of Metal2 around it
TRACK_MAX = 1.0
MIN_WIDTH = 1.5            # three straps at the Metal2 pitch

ACTIV_SPACE = 0.21         # dummy diffusion to row diffusion
PAD_SIDE = 0.30            # gate contact with 0.07 um of GatPoly around it
PAD_START = 0.16           # pad edge from the diffusion edge
STRAP_START = 0.18         # gate strap from the diffusion edge (Metal1 space to the columns)
STRAP_HEIGHT = 0.26
VIA_PAD = 0.29             # Metal1 under a Via1 column
RING_MARGIN = 0.6
RING_WIDTH = 1.0


@dataclass(frozen=True)
class DifferentialPairParams:
    name: str
    kind: str = "pmos"
    width: float = 5.6       # um, one finger
    length: float = 0.5      # um
    fingers: int = 4         # per side
    kit: str = pdk.KIT

    def check(self):
        if self.kit != pdk.KIT:
            raise ParameterError(f"{self.name}: kit {self.kit!r} is not supported; pairs are drawn for {pdk.KIT}")
        if self.kind not in KINDS:
            raise ParameterError(f"{self.name}: kind {self.kind!r} is not built; choose one of {', '.join(KINDS)}")
        for label, value in (("width", self.width), ("length", self.length)):
            if value <= 0:
                raise ParameterError(f"{self.name}: {label} = {value} um must be above zero")
            if not pdk.on_grid(value):
                raise ParameterError(f"{self.name}: {label} = {value} um is off the {pdk.GRID} um grid")
        if self.length < MIN_LENGTH:
            raise ParameterError(f"{self.name}: length {self.length} um is below the kit minimum {MIN_LENGTH} um")
        if self.width < MIN_WIDTH:
            raise ParameterError(f"{self.name}: finger width {self.width} um leaves no room for {TRACKS} "
                                 f"Metal2 straps over the row; at least {MIN_WIDTH} um is needed")
        if not isinstance(self.fingers, int) or self.fingers < 1:
            raise ParameterError(f"{self.name}: fingers = {self.fingers} per side must be a whole number of at least one")
        step = PATTERN.count("A")
        if self.fingers % step:
            raise ParameterError(f"{self.name}: {self.fingers} fingers per side cannot form the ABBA pattern of "
                                 f"drain-sharing pairs; use a multiple of {step}")
        return self

    @property
    def model(self):
        return MODELS[self.kind]

    @property
    def rail(self):
        return RAILS[self.kind]

    @property
    def ports(self):
        return [SIDES["A"][0], SIDES["B"][0], SIDES["B"][1], SIDES["A"][1], TAIL, self.rail]


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def placement(params):
    """Side of each gate along the row, left to right: D for a dummy, A or B for a finger."""
    params.check()
    repeats = params.fingers // PATTERN.count("A")
    return ["D"] + list(PATTERN * repeats) + ["D"]


def diffusion_nets(params):
    """Net of each diffusion column of the active row, left to right."""
    sides = placement(params)[1:-1]
    nets = []
    for column in range(len(sides) + 1):
        if column % 2 == 0:
            nets.append(TAIL)
        else:
            nets.append(SIDES[sides[column - 1]][1])
    return nets


# ------------------------------------------------------------------------------
# Device geometry
# ------------------------------------------------------------------------------

class Device:
    """A PCell device and the gate and column boxes read from it."""

    def __init__(self, cell):
        self.cell = cell
        self.activ = _largest(cell, "Activ")
        self.gates = _boxes(cell, "GatPoly")
        self.columns = _boxes(cell, "Metal1")


def _boxes(cell, layer_name):
    layer, datatype = pdk.layer(layer_name)
    found = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == (layer, datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((pdk.snap(x0), pdk.snap(y0), pdk.snap(x1), pdk.snap(y1)))
    return sorted(found)


def _largest(cell, layer_name):
    return max(_boxes(cell, layer_name), key=lambda item: (item[2] - item[0]) * (item[3] - item[1]))


def _devices(params, folder):
    total = len(placement(params)) - 2
    shared = {"l": devices.microns(params.length)}
    row = devices.DeviceRequest(params.kind, {"w": devices.microns(params.width * total), "ng": str(total), **shared})
    dummy = devices.DeviceRequest(params.kind, {"w": devices.microns(params.width), "ng": "1", **shared})
    row_path, dummy_path = devices.build([row, dummy], folder)
    row_cell, dummy_cell = devices.load(row_path), devices.load(dummy_path)
    row_cell.name, dummy_cell.name = f"{params.name}_row", f"{params.name}_dummy"
    return Device(row_cell), Device(dummy_cell)


# ------------------------------------------------------------------------------
# Layout and netlist
# ------------------------------------------------------------------------------

def generate(params, device_folder="build/devices"):
    params.check()
    sides = placement(params)
    nets = diffusion_nets(params)
    row, dummy = _devices(params, device_folder)
    if len(row.gates) != len(sides) - 2 or len(row.columns) != len(nets):
        raise devices.DeviceError(f"{params.name}: the row PCell gave {len(row.gates)} gates and "
                                  f"{len(row.columns)} columns, not {len(sides) - 2} and {len(nets)}")

    w = params.width
    cell = gdstk.Cell(params.name)

    # dummy, row, dummy
    dummy_width = dummy.activ[2] - dummy.activ[0]
    row_x = pdk.snap(dummy_width + ACTIV_SPACE - row.activ[0])
    right_x = pdk.snap(row_x + row.activ[2] + ACTIV_SPACE - dummy.activ[0])
    cell.add(gdstk.Reference(dummy.cell, (0, 0)))
    cell.add(gdstk.Reference(row.cell, (row_x, 0)))
    cell.add(gdstk.Reference(dummy.cell, (right_x, 0)))

    gates = [_shift(box, 0) for box in dummy.gates]
    gates += [_shift(box, row_x) for box in row.gates]
    gates += [_shift(box, right_x) for box in dummy.gates]
    columns = [_shift(box, row_x) for box in row.columns]
    dummy_columns = [_shift(box, 0) for box in dummy.columns], [_shift(box, right_x) for box in dummy.columns]

    # gate contacts, side A above the row and side B below
    top = (w + STRAP_START, w + STRAP_START + STRAP_HEIGHT)
    bottom = (-STRAP_START - STRAP_HEIGHT, -STRAP_START)
    for side, gate in zip(sides, gates):
        _gate_contact(cell, gate, w, above=(side != "B"))

    # Both straps span every finger, so each gate sees the same strap above or below the row.
    xs = [x for gate in gates[1:-1] for x in _pad_span(gate)]
    straps = {}
    for side, (y0, y1) in (("A", top), ("B", bottom)):
        straps[side] = (min(xs), y0, max(xs), y1)
        routing.box(cell, "Metal1", *straps[side])

    # drain and source straps on Metal2, one Via1 column per diffusion
    left = _centre(columns[0]) - VIA_PAD / 2
    right = _centre(columns[-1]) + VIA_PAD / 2
    track_width, track_ys = strap_tracks(w, TRACKS, TRACK_MIN, TRACK_MAX, right - left)
    order = {SIDES["A"][1]: 2, TAIL: 1, SIDES["B"][1]: 0}
    tracks = {}
    for net, index in order.items():
        y = track_ys[index]
        tracks[net] = (left, y - track_width / 2, right, y + track_width / 2)
        routing.box(cell, "Metal2", *tracks[net])
    for net, column in zip(nets, columns):
        centre = _centre(column)
        _, y0, _, y1 = tracks[net]
        routing.via_stack(cell, "Metal1", "Metal2", centre - VIA_PAD / 2, y0, centre + VIA_PAD / 2, y1)

    # guard ring around everything drawn so far
    (x0, y0), (x1, y1) = cell.bounding_box()
    ring = guard_ring.GuardRingParams(f"{params.name}_ring",
                                      inner_width=pdk.snap(x1 - x0 + 2 * RING_MARGIN),
                                      inner_height=pdk.snap(y1 - y0 + 2 * RING_MARGIN),
                                      width=RING_WIDTH, kind=RINGS[params.kind], net=params.rail)
    opening = (pdk.snap(x0 - RING_MARGIN), pdk.snap(y0 - RING_MARGIN))
    outer = guard_ring.draw(cell, ring, *opening)

    # dummy ties to the ring
    inner_left, inner_right = opening[0], opening[0] + ring.inner_width
    _tie_dummy(cell, dummy_columns[0], top, inner_left, outwards=-1)
    _tie_dummy(cell, dummy_columns[1], top, inner_right, outwards=1)

    # ports
    for side, (gate_net, _) in SIDES.items():
        x0, y0, x1, y1 = straps[side]
        middle = (x0 + x1) / 2
        routing.pin(cell, "Metal1", gate_net, middle - 0.3, y0, middle + 0.3, y1)
    for net, (x0, y0, x1, y1) in tracks.items():
        routing.pin(cell, "Metal2", net, x0, y0, x0 + 0.6, y1)
    middle = (outer[1] + outer[3]) / 2
    routing.pin(cell, "Metal1", params.rail, outer[0], middle - 0.5, outer[0] + RING_WIDTH, middle + 0.5)

    # netlist, one line per finger
    lines = []
    counts = {"A": 0, "B": 0}
    size = f"w={devices.microns(w)} l={devices.microns(params.length)} ng=1"
    for side in sides[1:-1]:
        counts[side] += 1
        gate_net, drain_net = SIDES[side]
        lines.append(f"X{side}{counts[side]} {drain_net} {gate_net} {TAIL} {params.rail} {params.model} {size}")
    title = (f"{params.name}: {params.kind} differential pair, {params.fingers} fingers of "
             f"{w:g}/{params.length:g} um per side in ABBA pairs, shorted end dummies left out")
    spice = subckt(params.name, params.ports, lines, title)

    (x0, y0), (x1, y1) = cell.bounding_box()
    facts = {
        "area_um2": (x1 - x0) * (y1 - y0),
        "kind": params.kind,
        "model": params.model,
        "fingers_per_side": params.fingers,
        "width_per_side_um": params.fingers * w,
        "pattern": "".join(sides),
        "gate_x_um": [pdk.snap(_centre(gate)) for gate in gates],
        "rings": [guard_ring.expected(ring, *opening)],
    }
    return Primitive(params.name, cell, spice, params.ports, params, facts)


def _shift(box, dx):
    return (pdk.snap(box[0] + dx), box[1], pdk.snap(box[2] + dx), box[3])


def _centre(box):
    return (box[0] + box[2]) / 2


def _pad_span(gate):
    centre = _centre(gate)
    half = max(gate[2] - gate[0], PAD_SIDE) / 2
    return centre - half, centre + half


def _gate_contact(cell, gate, w, above):
    """GatPoly pad beyond the diffusion with one contact, on the strap's row."""
    x0, x1 = _pad_span(gate)
    if above:
        y0, y1 = w + PAD_START, w + PAD_START + PAD_SIDE
    else:
        y0, y1 = -PAD_START - PAD_SIDE, -PAD_START
    routing.box(cell, "GatPoly", x0, y0, x1, y1)
    centre = (x0 + x1) / 2
    cont_y = w + PAD_START + PAD_SIDE / 2 if above else -PAD_START - PAD_SIDE / 2
    half = pdk.CONT_SIZE / 2
    routing.box(cell, "Cont", centre - half, cont_y - half, centre + half, cont_y + half)


def _tie_dummy(cell, columns, strap, ring_edge, outwards):
    """Both dummy columns up to a Metal1 bar on the gate strap's row, the bar out to the ring."""
    y0, y1 = strap
    for x0, bottom, x1, _ in columns:
        routing.box(cell, "Metal1", x0, bottom, x1, y1)
    if outwards < 0:
        routing.box(cell, "Metal1", ring_edge, y0, max(box[2] for box in columns), y1)
    else:
        routing.box(cell, "Metal1", min(box[0] for box in columns), y0, ring_edge, y1)
