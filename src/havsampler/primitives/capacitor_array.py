# ------------------------------------------------------------------------------
# capacitor_array.py    common-centroid cap_cmim array with dummy ring
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import gdstk

from .. import devices, pdk
from . import ParameterError, Primitive, guard_ring, routing, subckt

GAP = 2.0            # MIM edge to MIM edge
TRACK_OFFSET = 4.0   # TopMetal2 track centre from the unit centre
TRACK_WIDTH = 2.0
BUS_WIDTH = 2.0
BUS_PITCH = 4.0
STRAP_WIDTH = 2.0
ISLAND_START = 1.6   # dummy tie island, from the MIM edge
ISLAND_LENGTH = 3.8
ISLAND_WIDTH = 1.9
RING_MARGIN = 2.0


@dataclass(frozen=True)
class CapacitorArrayParams:
    name: str
    groups: tuple            # ((net, units), ...)
    rows: int
    columns: int
    unit_side: float         # um, square unit
    bottom: str = "vss"
    ring: bool = True
    kit: str = pdk.KIT

    def check(self):
        if self.kit != pdk.KIT:
            raise ParameterError(f"{self.name}: kit {self.kit!r} is not supported; arrays are drawn for {pdk.KIT}")
        if self.rows < 1 or self.columns < 1:
            raise ParameterError(f"{self.name}: rows and columns must be at least one")
        if self.unit_side <= 0:
            raise ParameterError(f"{self.name}: unit side {self.unit_side} um must be above zero")
        if not pdk.on_grid(self.unit_side):
            raise ParameterError(f"{self.name}: unit side {self.unit_side} um is off the {pdk.GRID} um grid")
        least = 2 * (TRACK_OFFSET + 0.45 + 0.5) + 2 * pdk.MIM_TOPMETAL1_INSET
        if self.unit_side < least:
            raise ParameterError(f"{self.name}: unit side {self.unit_side} um leaves no room for two "
                                 f"top-plate tracks; at least {least:.2f} um is needed")
        if self.unit_side ** 2 > pdk.MIM_MAX_AREA:
            raise ParameterError(f"{self.name}: unit area exceeds {pdk.MIM_MAX_AREA} um2")
        if not self.groups:
            raise ParameterError(f"{self.name}: no groups given")
        for group in self.groups:
            if not isinstance(group, (tuple, list)) or len(group) != 2 or not isinstance(group[0], str) \
                    or not group[0]:
                raise ParameterError(f"{self.name}: group {group!r} is not a (name, units) pair, "
                                     f"such as ('cs1p', 4)")
        names = [net for net, _ in self.groups]
        if len(set(names)) != len(names) or self.bottom in names:
            raise ParameterError(f"{self.name}: group names must differ from each other and from {self.bottom}")
        for net, units in self.groups:
            if isinstance(units, bool) or not isinstance(units, int) or units < 1:
                raise ParameterError(f"{self.name}: group {net} needs a whole number of units, at least one")
        total = sum(units for _, units in self.groups)
        if total != self.rows * self.columns:
            raise ParameterError(f"{self.name}: the groups hold {total} units but the array has "
                                 f"{self.rows * self.columns} places")
        return self

    @property
    def unit_capacitance(self):
        side = self.unit_side * 1e-6
        return pdk.CMIM_AREA_CAP * side * side + pdk.CMIM_PERIMETER_CAP * 4 * side


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def placement(params):
    """Group of each active place (row, column): pairs mirrored through the centre."""
    params.check()
    rows, columns = params.rows, params.columns
    pairs = []
    for column in range(columns // 2):
        for row in range(rows):
            pairs.append(((row, column), (rows - 1 - row, columns - 1 - column)))
    centre = None
    if columns % 2:
        middle = columns // 2
        for row in range(rows // 2):
            pairs.append(((row, middle), (rows - 1 - row, middle)))
        if rows % 2:
            centre = (rows // 2, middle)

    odd = [net for net, units in params.groups if units % 2]
    if len(odd) > (1 if centre else 0):
        raise ParameterError(f"{params.name}: groups {', '.join(odd)} have odd unit counts, which this "
                             f"array cannot place in common centroid")

    places, queue = {}, list(pairs)
    for net, units in params.groups:
        if units % 2:
            places[centre] = net
        for _ in range(units // 2):
            first, second = queue.pop(0)
            places[first] = net
            places[second] = net
    return places


def column_tracks(params, places):
    """Groups that need a track in each active column, left slot first."""
    tracks = {}
    for column in range(params.columns):
        seen = []
        for row in range(params.rows):
            net = places[(row, column)]
            if net not in seen:
                seen.append(net)
        if len(seen) > 2:
            raise ParameterError(f"{params.name}: column {column} holds {len(seen)} groups and has two tracks; "
                                 f"choose rows and unit counts that fill columns")
        if column >= params.columns / 2:
            seen.reverse()
        tracks[column] = seen
    return tracks


# ------------------------------------------------------------------------------
# Layout and netlist
# ------------------------------------------------------------------------------

def _unit_device(params, folder):
    side = devices.microns(params.unit_side)
    request = devices.DeviceRequest("cmim", {"w": side, "l": side})
    path, = devices.build([request], folder)
    cell = devices.load(path)
    cell.name = f"{params.name}_unit"
    return cell


def generate(params, device_folder="build/devices"):
    params.check()
    places = placement(params)
    tracks = column_tracks(params, places)
    unit = _unit_device(params, device_folder)

    s = params.unit_side
    pitch = s + GAP
    total_rows, total_columns = params.rows + 2, params.columns + 2
    cell = gdstk.Cell(params.name)
    spice_lines, index = [], 0
    model = f"cap_cmim w={devices.microns(s)} l={devices.microns(s)}"

    def origin(row, column):
        return column * pitch, row * pitch

    # units and their bottom plates
    for row in range(total_rows):
        for column in range(total_columns):
            x, y = origin(row, column)
            cell.add(gdstk.Reference(unit, (x, y)))

    # bottom-plate straps between neighbours
    enclosure = pdk.MIM_METAL5_ENCLOSURE
    for row in range(total_rows):
        for column in range(total_columns):
            x, y = origin(row, column)
            if column + 1 < total_columns:
                routing.box(cell, "Metal5", x + s + enclosure, y + s / 2 - STRAP_WIDTH / 2,
                            x + pitch - enclosure, y + s / 2 + STRAP_WIDTH / 2)
            if row + 1 < total_rows:
                routing.box(cell, "Metal5", x + s / 2 - STRAP_WIDTH / 2, y + s + enclosure,
                            x + s / 2 + STRAP_WIDTH / 2, y + pitch - enclosure)

    # dummy ring, each top plate tied to the bottom plate outside its MIM
    for row in range(total_rows):
        for column in range(total_columns):
            if 0 < row < total_rows - 1 and 0 < column < total_columns - 1:
                continue
            x, y = origin(row, column)
            cx, cy = x + s / 2, y + s / 2
            if row == 0:
                direction = (0, -1)
            elif row == total_rows - 1:
                direction = (0, 1)
            elif column == 0:
                direction = (-1, 0)
            else:
                direction = (1, 0)
            _tie_dummy(cell, cx, cy, s, direction)
            spice_lines.append(f"XD{index} {params.bottom} {params.bottom} {model}")
            index += 1

    # top-plate tracks on TopMetal2, one bus per group on TopMetal1 below the array
    nets = [net for net, _ in params.groups]
    bus_top = -(ISLAND_START + ISLAND_LENGTH + pdk.METAL_RULES["TopMetal1"][1] + 0.06)
    bus_y = {net: bus_top - BUS_WIDTH / 2 - order * BUS_PITCH for order, net in enumerate(nets)}
    track_bottom = bus_y[nets[-1]] - BUS_WIDTH / 2
    track_top = params.rows * pitch + s
    track_xs = []
    for column, groups in tracks.items():
        x, _ = origin(1, column + 1)
        slots = {net: x + s / 2 + (TRACK_OFFSET if position else -TRACK_OFFSET)
                 for position, net in enumerate(groups)}
        if len(groups) == 1:
            slots = {groups[0]: x + s / 2 - TRACK_OFFSET}
        for net, track_x in slots.items():
            track_xs.append(track_x)
            routing.box(cell, "TopMetal2", track_x - TRACK_WIDTH / 2, track_bottom,
                        track_x + TRACK_WIDTH / 2, track_top)
            _topvia2(cell, track_x, bus_y[net])
        for row in range(params.rows):
            net = places[(row, column)]
            _, y = origin(row + 1, column + 1)
            _topvia2(cell, slots[net], y + s / 2)
            spice_lines.append(f"XC{index} {net} {params.bottom} {model}")
            index += 1

    left = min(track_xs) - TRACK_WIDTH / 2
    right = max(track_xs) + TRACK_WIDTH / 2
    for net in nets:
        routing.box(cell, "TopMetal1", left, bus_y[net] - BUS_WIDTH / 2, right, bus_y[net] + BUS_WIDTH / 2)
        routing.pin(cell, "TopMetal1", net, left, bus_y[net] - BUS_WIDTH / 2,
                    left + BUS_WIDTH, bus_y[net] + BUS_WIDTH / 2)

    # bottom-plate pin on the tie tongue of a left dummy
    _, y = origin(total_rows // 2, 0)
    pin_x = -(ISLAND_START + ISLAND_LENGTH / 2)
    routing.pin(cell, "Metal5", params.bottom, pin_x - 0.5, y + s / 2 - 0.5, pin_x + 0.5, y + s / 2 + 0.5)

    facts = {"unit_capacitance_fF": params.unit_capacitance * 1e15, "units": index,
             "dummy_ring": {"rows": total_rows, "columns": total_columns, "bottom": params.bottom},
             "places": {f"{row},{column}": net for (row, column), net in sorted(places.items())}}

    if params.ring:
        box = cell.bounding_box()
        ring = guard_ring.GuardRingParams(f"{params.name}_ring",
                                          pdk.snap(box[1][0] - box[0][0] + 2 * RING_MARGIN),
                                          pdk.snap(box[1][1] - box[0][1] + 2 * RING_MARGIN), net=params.bottom)
        x0, y0 = pdk.snap(box[0][0] - RING_MARGIN), pdk.snap(box[0][1] - RING_MARGIN)
        facts["rings"] = [guard_ring.expected(ring, x0, y0)]
        outer = guard_ring.draw(cell, ring, x0, y0)
        _tie_ring(cell, outer, ring.width, y + s / 2, -(ISLAND_START + ISLAND_LENGTH))

    box = cell.bounding_box()
    facts["area_um2"] = (box[1][0] - box[0][0]) * (box[1][1] - box[0][1])
    ports = nets + [params.bottom]
    spice = subckt(params.name, ports, spice_lines,
                   f"{params.name}: {len(nets)} groups of cap_cmim in common centroid with a dummy ring")
    return Primitive(params.name, cell, spice, ports, params, facts)


def _topvia2(cell, x, y):
    size = pdk.CUT_RULES["TopVia2"][0]
    routing.box(cell, "TopVia2", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    pad = size / 2 + pdk.CUT_RULES["TopVia2"][2]
    routing.box(cell, "TopMetal1", x - pad, y - pad, x + pad, y + pad)


def _tie_dummy(cell, cx, cy, s, direction):
    """TopVia2 on the plate, a TopMetal2 stub outwards, an island with TopVia1 down to Metal5."""
    dx, dy = direction
    half = s / 2
    near = half + ISLAND_START
    far = half + ISLAND_START + ISLAND_LENGTH
    width = ISLAND_WIDTH / 2

    def span(a, b):
        # box from distance a to b along the direction, WIDTH either side across it
        if dx:
            xs = sorted((cx + dx * a, cx + dx * b))
            return xs[0], cy - width, xs[1], cy + width
        ys = sorted((cy + dy * a, cy + dy * b))
        return cx - width, ys[0], cx + width, ys[1]

    _topvia2(cell, cx, cy)
    routing.box(cell, "TopMetal1", *span(near, far))
    routing.box(cell, "Metal5", *span(half, far + 0.2))
    via_at = far - ISLAND_WIDTH / 2
    if dx:
        _topvia2_island(cell, cx + dx * via_at, cy)
        stub = sorted((cx, cx + dx * via_at))
        routing.box(cell, "TopMetal2", stub[0] - TRACK_WIDTH / 2, cy - TRACK_WIDTH / 2,
                    stub[1] + TRACK_WIDTH / 2, cy + TRACK_WIDTH / 2)
    else:
        _topvia2_island(cell, cx, cy + dy * via_at)
        stub = sorted((cy, cy + dy * via_at))
        routing.box(cell, "TopMetal2", cx - TRACK_WIDTH / 2, stub[0] - TRACK_WIDTH / 2,
                    cx + TRACK_WIDTH / 2, stub[1] + TRACK_WIDTH / 2)
    tie = near + 0.95
    if dx:
        routing.cut_array(cell, "TopVia1", cx + dx * tie - 0.95, cy - 0.95, cx + dx * tie + 0.95, cy + 0.95)
    else:
        routing.cut_array(cell, "TopVia1", cx - 0.95, cy + dy * tie - 0.95, cx + 0.95, cy + dy * tie + 0.95)


def _topvia2_island(cell, x, y):
    size = pdk.CUT_RULES["TopVia2"][0]
    routing.box(cell, "TopVia2", x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def _tie_ring(cell, outer, width, y, tongue_x):
    """Metal5 from the left tie tongue to the ring, and a stack down to the ring's Metal1."""
    ring_x0, ring_x1 = outer[0], outer[0] + width
    routing.box(cell, "Metal5", ring_x0, y - 1.0, tongue_x, y + 1.0)
    routing.via_stack(cell, "Metal1", "Metal5", ring_x0, y - 1.0, ring_x1, y + 1.0)
