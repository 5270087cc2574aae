# ------------------------------------------------------------------------------
# gm_stage_layout.py    gm-stage layout from the sizing record and the primitives
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from fractions import Fraction

import gdstk

from .. import devices, pdk
from ..primitives import ParameterError, Primitive, differential_pair, guard_ring, routing, transistor
from . import gm_stage as schematic

RECORD = "build/sizing/record.json"

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
#
# Two rows face a routing channel: PMOS above in n-well islands, NMOS below.
# Each half lists its items from the outside in; the right half is drawn as
# the mirror image of its list, so side a and side b see the same wiring. An
# island is a run of PMOS devices in one n-well with its own ntap ring. A
# device named with a part number is one of the equal parts of a shared
# device, one part in each half.

@dataclass(frozen=True)
class Island:
    net: str
    items: tuple


@dataclass(frozen=True)
class Part:
    device: str
    index: int


SPLIT = {"M0": 2}

TOP = {
    "left":  (Island("vdda", ("MB1", "MB1c", "MB2", "MB2c", "MB11", "MD1", "MD1c", Part("M0", 0),
                              "MATa", "M6a", "M7a", "M5a")),
              Island("sa", ("MA1a", "MA2a"))),
    "right": (Island("vdda", ("MB4", "MB6", "MB6c", "MB9", "MB9c", "MD2", "MD2c", Part("M0", 1),
                              "MATb", "M6b", "M7b", "M5b")),
              Island("sb", ("MA1b", "MA2b"))),
}
TOP_CENTRE = "Xinput"

# Each CMFB pair senses the output of the other half at its gate, so it stands
# in that half and each output's wiring stays in its own half.
BOTTOM = {
    "left":  ("MB3", "MB3c", "MB5", "MB7c", "MB7", "MCTb", "Xcmfb_b", "MA3a", "MA4a", "M3a", "M4a"),
    "right": ("MB8", "MB8c", "MB10", "MB10c", "MCTa", "Xcmfb_a", "MA3b", "MA4b", "M3b", "M4b"),
}

TILE_GAP = 0.60            # between device bounding boxes in a row
ISLAND_GAP = 2.00          # n-well of one island to the next
CENTRE_GAP = 1.00          # bottom row, each half from the axis
RING_MARGIN = 0.60         # ring opening to the devices inside
RING_WIDTH = 1.00
OUTER_MARGIN = 1.20        # block ptap ring opening to the islands' n-well
CHANNEL_GAP = 0.60         # rows to the first and last channel track
PAD = 0.29                 # via landing, every level
PAD_LONG = 0.52            # its length above Metal1, for the minimum metal area
TRACK = 0.29
POWER_TRACK = 1.00
TRACK_SPACE = 0.25
LANE = 0.50
REACH = 20.0               # a port's track may grow this far to reach a free riser lane
POWER = ("vdda", "vss")
MIRRORED = (("voutn", "voutp"), ("cb", "ca"), ("fa", "fb"), ("vinp", "vinn"))

# The CMFB's own high-impedance nodes carry the common-mode signal. Beside a
# bias line their coupling is a second path around the loop (csense beside xn
# cost 5 degrees of margin), so csense and vcmfb each run on the far side of a
# power row and ca and cb between vcmfb and the fold nodes.
CMFB = ("csense", "vcmfb", "ca", "cb")
SHIELDED = ("csense", "vcmfb")
BIAS = ("ibias", "vbn", "vbnc", "vbpc", "vbs", "vbt", "xn")


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class GmStageLayoutParams:
    name: str = schematic.NAME
    record: str = RECORD
    kit: str = pdk.KIT


# ------------------------------------------------------------------------------
# Items
# ------------------------------------------------------------------------------

@dataclass
class Item:
    """A placed cell; FRAME maps a box of the cell into the block, mirrored about x = 0 if set."""
    name: str
    primitive: Primitive
    mirrored: bool = False
    x: float = 0.0
    y: float = 0.0
    device: object = None

    def frame(self, box):
        x0, y0, x1, y1 = box
        if self.mirrored:
            x0, x1 = -x1, -x0
        return (pdk.snap(x0 + self.x), pdk.snap(y0 + self.y), pdk.snap(x1 + self.x), pdk.snap(y1 + self.y))

    @property
    def local(self):
        (x0, y0), (x1, y1) = self.primitive.cell.bounding_box()
        return (x0, y0, x1, y1)

    @property
    def width(self):
        x0, _, x1, _ = self.local
        return x1 - x0

    @property
    def box(self):
        return self.frame(self.local)

    def place(self, cell):
        if self.mirrored:
            cell.add(gdstk.Reference(self.primitive.cell, (self.x, self.y), rotation=math.pi,
                                     x_reflection=True))
        else:
            cell.add(gdstk.Reference(self.primitive.cell, (self.x, self.y)))

    def at_left(self, left):
        """Set x so that the bounding box starts at LEFT."""
        x0, _, x1, _ = self.local
        self.x = pdk.snap(left + x1 if self.mirrored else left - x0)

    def at_bottom(self, bottom):
        self.y = pdk.snap(bottom - self.local[1])

    def at_top(self, top):
        self.y = pdk.snap(top - self.local[3])


def _tile(device, fingers, name, folder):
    params = transistor.TransistorParams(name, device.kind, device.finger, device.length, fingers)
    try:
        return transistor.generate(params, device_folder=folder)
    except ParameterError as error:
        raise LayoutError(f"{device.name} cannot be placed by the transistor primitive: {error}") from None


def _parts(device):
    parts = SPLIT.get(device.name, 1)
    if device.fingers % parts:
        raise LayoutError(f"{device.name}: {device.fingers} fingers do not split into {parts} equal parts, "
                          f"one in each half")
    return device.fingers // parts


def _current(entry):
    name, value = entry["name"], entry.get("current_ua")
    if "current_ua" not in entry:
        raise LayoutError(f"{name}: the record gives no current_ua")
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LayoutError(f"{name}: current_ua {value!r} is not a number")
    if value <= 0:
        raise LayoutError(f"{name}: current_ua {value} must be above zero")
    return Fraction(str(value))


def _listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def check_mirrors(record, found):
    """Mirrors of the record, each refused unless its members share one finger width and carry one
    current a finger, so that the fingers give the ratio of the currents.

    A mirror is two or more kit devices of one model and length whose gates and sources share nets.
    Returns the mirrors as lists of device names.
    """
    paired = {name for pair in schematic.PAIRS for name in pair.sides}
    entries = {entry["name"]: entry for entry in record["devices"]}
    groups = {}
    for name, device in found.items():
        if name not in paired:
            groups.setdefault((device.model, device.length, device.nets[1], device.nets[2]), []).append(name)
    mirrors = []
    for (_, _, gate, source), names in groups.items():
        if len(names) < 2:
            continue
        label = f"the mirror of {_listed(names)} (gate {gate}, source {source})"
        widths = {}
        for name in names:
            widths.setdefault(round(found[name].finger, 6), []).append(name)
        if len(widths) > 1:
            held = "; ".join(f"{width:g} um in {_listed(members)}" for width, members in sorted(widths.items()))
            raise LayoutError(f"{label} holds fingers of more than one width ({held}); a mirror keeps one")

        # the largest set of members with one current a finger stands for the ratio; on a tie every member is named
        shares = {}
        for name in names:
            shares.setdefault(_current(entries[name]) / found[name].fingers, []).append(name)
        if len(shares) > 1:
            classes = sorted(shares.values(), key=len, reverse=True)
            off = [name for name in names if name not in classes[0]] if len(classes[0]) > len(classes[1]) else names
            listing = ", ".join(f"{name} {found[name].fingers} for {entries[name]['current_ua']:g} uA"
                                for name in names)
            raise LayoutError(f"{_listed(off)} {'breaks' if len(off) == 1 else 'break'} the current ratio of "
                              f"{label}: fingers {listing}")
        mirrors.append(names)
    return mirrors


def items_for(record, folder):
    """Every item of both rows, keyed by name, and the checked devices of the record."""
    try:
        found = schematic.sized(record)
        pairs = {pair.instance: (pair, schematic.pair_params(pair, found)) for pair in schematic.PAIRS}
    except schematic.SchematicError as error:
        raise LayoutError(str(error)) from None

    placed = set()
    items = {}
    for instance, (pair, params) in pairs.items():
        items[instance] = Item(instance, differential_pair.generate(params, device_folder=folder))
        placed.update(pair.sides)

    def tile(entry, island=None):
        part = entry if isinstance(entry, Part) else None
        name = part.device if part else entry
        if name not in found:
            raise LayoutError(f"the floorplan names {name}, which the record does not hold")
        device = found[name]
        label = f"{name}_{part.index}" if part else name
        if part and part.index >= SPLIT.get(name, 1):
            raise LayoutError(f"{label}: {name} is drawn in {SPLIT.get(name, 1)} parts")
        kind = device.kind
        if island is not None:
            if kind != "pmos":
                raise LayoutError(f"{name} is an NMOS device in the n-well island on {island}")
            if device.nets[3] != island:
                raise LayoutError(f"{name}: bulk {device.nets[3]} differs from its n-well island on {island}")
        elif kind != "nmos":
            raise LayoutError(f"{name} is a PMOS device in the NMOS row")
        elif device.nets[3] != "vss":
            raise LayoutError(f"{name}: the NMOS row's bulk is vss, not {device.nets[3]}")
        fingers = _parts(device) if part else device.fingers
        items[label] = Item(label, _tile(device, fingers, f"{schematic.NAME}_{label}", folder), device=device)
        placed.add(name)
        return label

    rows = {"top": {}, "bottom": {}}
    for side, islands in TOP.items():
        rows["top"][side] = [Island(island.net, tuple(tile(entry, island.net) for entry in island.items))
                             for island in islands]
    for side, entries in BOTTOM.items():
        rows["bottom"][side] = [entry if entry in pairs else tile(entry) for entry in entries]
    unplaced = sorted(set(found) - placed)
    if unplaced:
        raise LayoutError(f"the floorplan places no {', '.join(unplaced)}")
    check_mirrors(record, found)
    return items, rows, found, pairs


# ------------------------------------------------------------------------------
# Terminals
# ------------------------------------------------------------------------------

def _lanes(left, right, count):
    """COUNT lane centres spread over LEFT to RIGHT, a pad's half from each end."""
    low, high = left + PAD / 2, right - PAD / 2
    if count == 1:
        return [pdk.snap((low + high) / 2)]
    if (high - low) / (count - 1) < LANE - 1e-9:
        raise LayoutError(f"{count} lanes do not fit between {left} and {right}")
    return [pdk.snap(low + index * (high - low) / (count - 1)) for index in range(count)]


def tile_terminals(item):
    """(net, layer, x, y) of the drain, source and gate landings of a device tile."""
    device = item.device
    nets = dict(zip(schematic.TERMINALS, device.nets))
    boxes = item.primitive.facts["terminals"]
    left, right = item.primitive.facts["span"]
    found = []
    for terminal, x in zip(("g", "s", "d"), _lanes(left, right, 3)):
        x0, y0, x1, y1 = item.frame((x, boxes[terminal][1], x, boxes[terminal][3]))
        found.append((nets[terminal], "Metal2", x0, (y0 + y1) / 2, 0))
    return found


def pair_terminals(item, pair, found):
    """Landings of a pair cell: gate straps on Metal1, drain and tail straps on Metal2, the ring corner."""
    nets = schematic.pair_nets(pair, found)
    cell = item.primitive.cell
    pins = {}
    for label in cell.labels:
        for metal in ("Metal1", "Metal2"):
            if (label.layer, label.texttype) == pdk.pin_layer(metal) and label.text in nets:
                pins[label.text] = (metal, label.origin)
    boxes = {}
    for net, (metal, point) in pins.items():
        if net == pair.cell.rail:
            continue
        for polygon in cell.polygons:
            if (polygon.layer, polygon.datatype) == pdk.layer(metal) and polygon.contain(point):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                if net not in boxes or (x1 - x0) > boxes[net][1]:
                    boxes[net] = (metal, x1 - x0, (x0, y0, x1, y1))
    missing = [net for net in ("inp", "inn", "outp", "outn", "tail") if net not in boxes]
    if missing:
        raise LayoutError(f"{item.name}: no strap found under the pins {', '.join(missing)}")
    left = max(box[2][0] for box in boxes.values())
    right = min(box[2][2] for box in boxes.values())
    order = ("inp", "outn", "tail", "outp", "inn")
    terminals = []
    for port, x in zip(order, _lanes(left, right, len(order))):
        layer, _, (x0, y0, x1, y1) = boxes[port]
        if layer == "Metal1":
            # landing beyond the strap's outer edge, clear of the source and drain strips
            above = y0 > 0
            y = y0 + PAD / 2 if above else y1 - PAD / 2
        else:
            y = (y0 + y1) / 2
        bx0, by0, _, by1 = item.frame((x, y, x, y))
        terminals.append((nets[port], layer, bx0, by0, (1 if y > 0 else -1) if layer == "Metal1" else 0))
    ring = item.primitive.facts["rings"][0]["outer"]
    return terminals, nets[pair.cell.rail], ring


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def _place_row(items, names, start, direction, gap):
    """Place NAMES from START outwards (DIRECTION -1 left, +1 right); return the far edge."""
    edge = start
    for name in names:
        item = items[name]
        item.mirrored = direction > 0
        if direction < 0:
            item.at_left(pdk.snap(edge - item.width))
            edge = pdk.snap(edge - item.width - gap)
        else:
            item.at_left(edge)
            edge = pdk.snap(edge + item.width + gap)
    return pdk.snap(edge - direction * gap)


def _via(cell, cut, x, y):
    size = pdk.CUT_RULES[cut][0]
    routing.box(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def _pad(cell, metal, x, y, outward=0, square=False):
    """A via landing; unless SQUARE it is drawn long enough for the minimum area, towards OUTWARD if given."""
    if square:
        routing.box(cell, metal, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        return
    low = PAD / 2 if outward > 0 else PAD_LONG - PAD / 2 if outward < 0 else PAD_LONG / 2
    routing.box(cell, metal, x - PAD / 2, y - low, x + PAD / 2, y - low + PAD_LONG)


def _stack(cell, bottom, top, x, y, outward=0):
    """Via landings from BOTTOM up to TOP at one point."""
    low, high = pdk.METALS.index(bottom), pdk.METALS.index(top)
    # the end landings join the terminal and the stub, so only the ones between need the area
    for level in range(low, high + 1):
        _pad(cell, pdk.METALS[level], x, y, outward, square=level in (low, high))
    for level in range(low, high):
        _via(cell, pdk.CUTS[level], x, y)


def generate(params, device_folder="build/devices"):
    if params.kit != pdk.KIT:
        raise LayoutError(f"kit {params.kit!r} is not supported; the gm-stage is drawn for {pdk.KIT}")
    try:
        record = schematic.load(params.record)
    except schematic.SchematicError as error:
        raise LayoutError(str(error)) from None
    items, rows, found, pairs = items_for(record, device_folder)
    cell = gdstk.Cell(params.name)

    # top row: input pair on the axis, islands outwards
    centre = items[TOP_CENTRE]
    centre.at_left(pdk.snap(-centre.width / 2))
    tiles_bottom = 0.0
    rings = [dict(centre.primitive.facts["rings"][0])]
    rings[0]["outer"] = list(centre.frame(rings[0]["outer"]))
    islands = []
    pair_bottom = rings[0]["outer"][1]
    for side, direction in (("left", -1), ("right", 1)):
        edge = centre.box[0] if direction < 0 else centre.box[2]
        edge = pdk.snap(edge + direction * ISLAND_GAP)
        for island in rows["top"][side][::-1]:
            names = list(island.items)
            inner = pdk.snap(edge + direction * (RING_WIDTH + RING_MARGIN + guard_ring.NWELL_ENCLOSURE))
            far = _place_row(items, names[::-1], inner, direction, TILE_GAP)
            for name in names:
                items[name].at_bottom(tiles_bottom)
            opening_x = sorted((pdk.snap(inner - direction * RING_MARGIN), pdk.snap(far + direction * RING_MARGIN)))
            top = max(items[name].box[3] for name in names)
            opening = (opening_x[0], pdk.snap(tiles_bottom - RING_MARGIN), opening_x[1], pdk.snap(top + RING_MARGIN))
            islands.append((island.net, opening, names))
            edge = pdk.snap(far + direction * (RING_MARGIN + RING_WIDTH + guard_ring.NWELL_ENCLOSURE + ISLAND_GAP))

    # the pair's ring bottom level with the islands' rings
    ring_bottom = pdk.snap(tiles_bottom - RING_MARGIN - RING_WIDTH)
    shift = pdk.snap(ring_bottom - pair_bottom)
    centre.y = pdk.snap(centre.y + shift)
    rings[0]["outer"][1] = pdk.snap(rings[0]["outer"][1] + shift)
    rings[0]["outer"][3] = pdk.snap(rings[0]["outer"][3] + shift)

    top_stubs, bottom_stubs = [], []
    for net, opening, names in islands:
        ring = guard_ring.GuardRingParams(f"{params.name}_{net}_ring", pdk.snap(opening[2] - opening[0]),
                                          pdk.snap(opening[3] - opening[1]), width=RING_WIDTH, kind="ntap", net=net)
        outer = guard_ring.draw(cell, ring, opening[0], opening[1])
        rings.append(guard_ring.expected(ring, opening[0], opening[1]))
        # the ring's lower corner nearest the axis reaches down to its net
        x = outer[2] - RING_WIDTH / 2 if outer[2] <= 0 else outer[0] + RING_WIDTH / 2
        top_stubs.append((net, "Metal1", pdk.snap(x), pdk.snap(outer[1] + RING_WIDTH / 2), 0))

    # bottom row, halves from the axis outwards, tops level
    for side, direction in (("left", -1), ("right", 1)):
        start = pdk.snap(direction * CENTRE_GAP / 2)
        _place_row(items, list(rows["bottom"][side])[::-1], start, direction, TILE_GAP)
    bottom_names = [name for side in ("left", "right") for name in rows["bottom"][side]]
    for name in bottom_names:
        items[name].at_top(0.0)
    for name in bottom_names:
        if name in pairs:
            ring = dict(items[name].primitive.facts["rings"][0])
            ring["outer"] = list(items[name].frame(ring["outer"]))
            rings.append(ring)
    row_top = max(items[name].box[3] for name in bottom_names)

    # terminals of every item
    for side in ("left", "right"):
        for island in rows["top"][side]:
            for name in island.items:
                top_stubs += tile_terminals(items[name])
    for name in bottom_names:
        if name in pairs:
            terminals, rail, outer = pair_terminals(items[name], pairs[name][0], found)
            bottom_stubs += terminals
            outer = items[name].frame(outer)
            bottom_stubs.append((rail, "Metal1", pdk.snap(outer[0] + RING_WIDTH / 2),
                                 pdk.snap(outer[3] - RING_WIDTH / 2), 0))
        else:
            bottom_stubs += tile_terminals(items[name])
    terminals, rail, outer = pair_terminals(centre, pairs[TOP_CENTRE][0], found)
    outer = centre.frame(outer)
    top_stubs += terminals
    top_stubs.append((rail, "Metal1", pdk.snap(outer[0] + RING_WIDTH / 2), pdk.snap(outer[1] + RING_WIDTH / 2), 0))

    # channel tracks: nets packed left to right into rows, power on rows of their own
    top_low = min(centre.box[1], ring_bottom - guard_ring.NWELL_ENCLOSURE)
    xs = {}
    for net, _, x, _, _ in top_stubs + bottom_stubs:
        xs.setdefault(net, []).append(x)
    return _finish(params, cell, items, rows, found, pairs, rings, top_stubs, bottom_stubs, xs, top_low, row_top,
                   record)


def _extent(values):
    left, right = min(values) - PAD / 2, max(values) + PAD / 2
    if right - left < PAD_LONG:
        middle = (left + right) / 2
        left, right = middle - PAD_LONG / 2, middle + PAD_LONG / 2
    return pdk.snap(left), pdk.snap(right)


def _tracks(xs):
    """Channel rows, top first, each a list of (net, left, right).

    Power nets have rows of their own, and csense and vcmfb each have a row on
    the outer side of one. The two nets of a mirror pair share a row when their
    extents are apart, else take two rows next to each other. The other nets
    share rows left to right.
    """
    power = [[(net, *_extent(xs[net]))] for net in POWER if net in xs]
    shielded = [[(net, *_extent(xs[net]))] for net in SHIELDED if net in xs]
    paired, mirrored = [], []
    for pair in MIRRORED:
        nets = [net for net in pair if net in xs]
        extents = sorted((*_extent(xs[net]), net) for net in nets)
        if len(extents) == 2 and extents[0][1] + TRACK_SPACE <= extents[1][0]:
            mirrored.append([(net, left, right) for left, right, net in extents])
        else:
            mirrored += [[(net, left, right)] for left, right, net in extents]
        paired += nets
    # the outputs run between the two power rows
    rows = shielded[:1] + power[:1] + mirrored[:1] + power[1:] + shielded[1:] + mirrored[1:]
    taken = set(POWER) | set(SHIELDED) | set(paired)
    others = sorted((*_extent(values), net) for net, values in xs.items() if net not in taken)
    shared = []
    for left, right, net in others:
        for row in shared:
            if row[-1][2] + TRACK_SPACE <= left:
                row.append((net, left, right))
                break
        else:
            shared.append([(net, left, right)])
    rows += shared
    check_rows(rows)
    return rows


def check_rows(rows):
    """Refuse channel rows where a CMFB node shares a row with a bias line or runs in the row beside one."""
    nets = [{net for net, _, _ in row} for row in rows]
    for index, held in enumerate(nets):
        cmfb = sorted(held & set(CMFB))
        if not cmfb:
            continue
        for neighbour in range(max(index - 1, 0), min(index + 2, len(nets))):
            bias = sorted(nets[neighbour] & set(BIAS))
            if bias:
                where = "shares its row" if neighbour == index else f"runs in the row beside row {neighbour}"
                raise LayoutError(f"channel row {index}: CMFB node {_listed(cmfb)} {where} with bias line "
                                  f"{_listed(bias)}")


def _free(x, centre, verticals, risers):
    """True where a riser at X from a track at CENTRE clears every Metal5 stub and riser."""
    return all(abs(x - other) >= LANE - 1e-9 for other, low, high in verticals if high >= centre - PAD) and \
        all(abs(x - other) >= LANE - 1e-9 for other in risers.values())


def _reaches(net, x, track_of, row_mates):
    """True where NET's track can grow to a riser at X and stay TRACK_SPACE from the other nets of its row."""
    left, right = track_of[net][0], track_of[net][1]
    low, high = min(left, x - PAD / 2), max(right, x + PAD / 2)
    return all(high + TRACK_SPACE <= track_of[other][0] - 1e-9 or track_of[other][1] + TRACK_SPACE <= low + 1e-9
               for other in row_mates.get(net, ()))


def _finish(params, cell, items, rows, found, pairs, rings, top_stubs, bottom_stubs, xs, top_low, row_top, record):
    # ports reach the top edge on Metal5, so each port's track must reach its riser lane
    track_rows = _tracks(xs)
    widths = [POWER_TRACK if row[0][0] in POWER else TRACK for row in track_rows]
    height = sum(widths) + TRACK_SPACE * (len(widths) - 1)
    channel_top = pdk.snap(top_low - CHANNEL_GAP)
    channel_bottom = pdk.snap(channel_top - height)
    shift = pdk.snap(channel_bottom - CHANNEL_GAP - row_top)

    # move the bottom row under the channel
    bottom_names = [name for side in ("left", "right") for name in rows["bottom"][side]]
    for name in bottom_names:
        items[name].y = pdk.snap(items[name].y + shift)
    for ring in rings:
        if ring["outer"][3] <= row_top + 1e-6:
            ring["outer"][1] = pdk.snap(ring["outer"][1] + shift)
            ring["outer"][3] = pdk.snap(ring["outer"][3] + shift)
    bottom_stubs = [(net, layer, x, pdk.snap(y + shift), outward) for net, layer, x, y, outward in bottom_stubs]

    # track centres, top row first
    y, track_of = channel_top, {}
    for row, width in zip(track_rows, widths):
        centre = pdk.snap(y - width / 2)
        for net, left, right in row:
            track_of[net] = [pdk.snap(left), pdk.snap(right), centre, width]
        y = pdk.snap(y - width - TRACK_SPACE)

    for item in items.values():
        item.place(cell)

    # stubs: Metal3 down from the top row, Metal5 up from the bottom row
    verticals = []
    for net, layer, x, y, outward in top_stubs:
        _stack(cell, layer, "Metal3", x, y, outward)
        centre = track_of[net][2]
        routing.box(cell, "Metal3", x - PAD / 2, centre - PAD / 2, x + PAD / 2, y + PAD / 2)
        _via(cell, "Via3", x, centre)
    for net, layer, x, y, outward in bottom_stubs:
        _stack(cell, layer, "Metal5", x, y, outward)
        centre = track_of[net][2]
        routing.box(cell, "Metal5", x - PAD / 2, y - PAD / 2, x + PAD / 2, centre + PAD / 2)
        _via(cell, "Via4", x, centre)
        verticals.append((x, y, centre))

    # block ptap ring
    box = cell.bounding_box()
    x0 = pdk.snap(box[0][0] - OUTER_MARGIN)
    x1 = pdk.snap(box[1][0] + OUTER_MARGIN)
    y0 = pdk.snap(box[0][1] - OUTER_MARGIN)
    y1 = pdk.snap(box[1][1] + OUTER_MARGIN)
    ring = guard_ring.GuardRingParams(f"{params.name}_ptap", pdk.snap(x1 - x0), pdk.snap(y1 - y0),
                                      width=RING_WIDTH, kind="ptap", net="vss")
    outer = guard_ring.draw(cell, ring, x0, y0)
    rings.append(guard_ring.expected(ring, x0, y0))
    vss = track_of["vss"]
    ring_x = pdk.snap(outer[0] + RING_WIDTH / 2)
    vss[0] = ring_x - PAD / 2
    _stack(cell, "Metal1", "Metal4", ring_x, vss[2])

    # risers to the top edge, clear of every Metal5 stub; a mirror pair's two at mirrored x
    risers = {}
    missing = [port for port in schematic.PORTS if port not in track_of]
    if missing:
        raise LayoutError(f"port {', '.join(missing)} reaches no terminal of the layout")
    groups = [pair for pair in MIRRORED if set(pair) <= set(schematic.PORTS)]
    groups += [(port,) for port in schematic.PORTS if not any(port in pair for pair in groups)]
    step = 10 * pdk.GRID
    row_mates = {net: [other for other, _, _ in row if other != net] for row in track_rows for net, _, _ in row}
    for group in groups:
        first = track_of[group[0]]
        left, right = first[0] + PAD / 2, first[1] - PAD / 2
        if len(group) == 2:
            # the first net's landing nearest the axis on the top row, mirrored for the second
            wanted = min((x for net, _, x, _, _ in top_stubs if net == group[0]), key=abs)
            other = track_of[group[1]]
            left, right = max(left, -(other[1] - PAD / 2)), min(right, -(other[0] + PAD / 2))
        else:
            wanted = (left + right) / 2
        count = int((right - left) / step) + 1
        candidates = sorted((pdk.snap(left + index * step) for index in range(count)), key=lambda x: abs(x - wanted))

        # beyond the track's ends, which then grow to the riser; a pair only away from the axis
        beyond = int(REACH / step)
        outward = [pdk.snap(left - index * step) for index in range(1, beyond + 1)]
        if len(group) == 1:
            outward = sorted(outward + [pdk.snap(right + index * step) for index in range(1, beyond + 1)],
                             key=lambda x: abs(x - wanted))
        for x in candidates + outward:
            places = [x] if len(group) == 1 else [x, -x]
            if all(_free(place, track_of[net][2], verticals, risers) and _reaches(net, place, track_of, row_mates)
                   for net, place in zip(group, places)) and (len(group) == 1 or abs(2 * x) >= LANE):
                break
        else:
            raise LayoutError(f"no riser lane for port {' and '.join(group)} along its track or within "
                              f"{REACH:g} um beyond it")
        for net, place in zip(group, places):
            track = track_of[net]
            track[0], track[1] = min(track[0], pdk.snap(place - PAD / 2)), max(track[1], pdk.snap(place + PAD / 2))
            risers[net] = place
            centre = track_of[net][2]
            routing.box(cell, "Metal5", place - PAD / 2, centre - PAD / 2, place + PAD / 2, outer[3])
            _via(cell, "Via4", place, centre)
            routing.pin(cell, "Metal5", net, place - PAD / 2, outer[3] - RING_WIDTH, place + PAD / 2, outer[3])

    # tracks, each named
    for net, (left, right, centre, width) in track_of.items():
        routing.box(cell, "Metal4", left, centre - width / 2, right, centre + width / 2)
        if net not in schematic.PORTS:
            layer, texttype = pdk.text_layer("Metal4")
            cell.add(gdstk.Label(net, (pdk.snap((left + right) / 2), centre), layer=layer, texttype=texttype))

    texts = {pair.cell.name: items[instance].primitive.spice for instance, (pair, _) in pairs.items()}
    spice = schematic.netlist(record, texts, params.record)
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    facts = {
        "area_um2": (bx1 - bx0) * (by1 - by0),
        "width_um": bx1 - bx0,
        "height_um": by1 - by0,
        "rings": rings,
        "tracks": len(track_rows),
        "rows": [[net for net, _, _ in row] for row in track_rows],
        "fingers": sum(device.fingers for device in found.values()),
        "ports_edge": "top",
    }
    return Primitive(params.name, cell, spice, list(schematic.PORTS), params, facts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the gm-stage from the sizing record.")
    parser.add_argument("--record", default=RECORD, help="sizing record (JSON)")
    parser.add_argument("--gds", default="build/gds/gm_stage.gds", help="layout to write")
    parser.add_argument("--devices", default="build/devices", help="folder of the kit's device cells")
    args = parser.parse_args(argv)
    try:
        primitive = generate(GmStageLayoutParams(record=args.record), device_folder=args.devices)
    except (LayoutError, ParameterError, devices.DeviceError, pdk.KitError) as error:
        print(f"ERROR {error}")
        return 1
    primitive.write_gds(args.gds)
    print(f"wrote {args.gds}: {primitive.facts['area_um2']:.0f} um2, {primitive.facts['tracks']} channel rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
