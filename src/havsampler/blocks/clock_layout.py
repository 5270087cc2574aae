# ------------------------------------------------------------------------------
# clock_layout.py    rows of kit cells and wiring of the clock generator
# ------------------------------------------------------------------------------

import bisect
import math
import re
from dataclasses import dataclass
from pathlib import Path
from random import Random

import gdstk
import klayout.db as kdb

from .. import pdk
from ..primitives import ParameterError, Primitive, guard_ring, routing
from . import clock_generator

STDCELL = Path("libs.ref") / "sg13g2_stdcell"
KIT_GDS = STDCELL / "gds" / "sg13g2_stdcell.gds"
KIT_LEF = STDCELL / "lef" / "sg13g2_stdcell.lef"
KIT_SPICE = STDCELL / "spice" / "sg13g2_stdcell.spice"

FILLS = ("sg13g2_fill_8", "sg13g2_fill_4", "sg13g2_fill_2", "sg13g2_fill_1")
SUPPLY_PINS = ("VDD", "VSS")

# lengths in nm from here on
NM = 1000
SITE = 480                 # kit site width
ROW = 3780                 # kit row height
RAIL = 220                 # half height of a kit rail
GRID = 5

VIA = 190                  # Via1 and Via2 side
END = 50                   # endcap enclosure of a via, Metal1 to Metal3
SIDE = 10                  # Metal1 side enclosure of Via1
WIRE = 200                 # Metal2 vertical and Metal3 track width
SPACE = 210                # Metal2 and Metal3 space
PITCH = WIRE + SPACE       # between verticals and between tracks
METAL1_SPACE = 180
MIN_LENGTH = 720           # Metal2 to Metal4 minimum area 0.144 um2 at the wire width
PAIR_GAP = VIA + 2 * END + SPACE   # via centres of two pins sharing a column
BAND_EDGE = SPACE // 2 + VIA // 2 + END   # via centre to the edge of its row's band

BUDGET = 4000              # steps of the column search before a row is spread
BRANCHES = 3               # pins tried at each step of the column search

MOVES = 20000              # annealing moves of each start of the placement, a fixed count
STARTS = 8                 # annealing starts, the seeds from SEED on, the least cost kept
SEED = 1
HEAT = 20000               # nm of wirelength, temperature of the first move
COLD = 50                  # and of the last
LONG_NETS = 1.5            # power of each net's routed length in the annealing's cost
SCALE = 10000              # nm, length that the power leaves as it is
ROW_SLACK = 1.03           # longest row over an even share of the cell width
OVERFLOW = 10              # cost of each nm that a row runs past its limit
COUPLING = 1               # weight of a run beside a neighbouring track, against a vertical's length
PASSES = 2                 # of the track assignment after the left edge

# The margin counts from the cells' outline, n-wells included, so any margin
# keeps the ring's substrate tie the 0.24 um of NW.f (SG13G2 layout rules)
# from the wells; the least margin is set with room to spare.
RING_MARGIN = 0.5          # um

STRAP_ZONE = 2000          # left of the rows, for the vddd strap
STRAP_WIDTH = 1000
STRAP_GAP = 600            # strap to the first site


@dataclass(frozen=True)
class ClockLayoutParams:
    """Rows of the netlist's kit cells, routed on Metal2 and Metal3 inside a ptap ring.

    name          cell name
    netlist       structural Verilog of sg13g2_stdcell cells
    kit           ihp-sg13g2 only
    rows          count of cell rows, at least 1
    snake         odd rows start from right to left, so that the netlist's order turns at the row ends
    moves         annealing moves of the placement, 0 for the netlist's order
    pinned        (row, instance names from left to right) of each row that holds these cells alone, placed as
                  given at the outputs' edge and never moved
    spread_limit  times the router may push a cell one site to the right for pin access
    ring_margin   um, ring opening to the cells and wires inside
    ring_width    um, ptap ring width
    """

    name: str = "clock_generator"
    netlist: str = clock_generator.NETLIST
    kit: str = pdk.KIT
    rows: int = 2
    snake: bool = False
    moves: int = MOVES
    pinned: tuple = ()
    spread_limit: int = 200
    ring_margin: float = 1.0
    ring_width: float = 1.0

    def check(self):
        if self.kit != pdk.KIT:
            raise ParameterError(f"{self.name}: kit {self.kit!r} is not supported; the clock generator is drawn "
                                 f"from {pdk.KIT} cells")
        if not isinstance(self.rows, int) or isinstance(self.rows, bool) or self.rows < 1:
            raise ParameterError(f"{self.name}: rows = {self.rows!r} must be a whole number of at least 1")
        if not isinstance(self.moves, int) or isinstance(self.moves, bool) or self.moves < 0:
            raise ParameterError(f"{self.name}: moves = {self.moves!r} must be a whole number of at least 0")
        if not isinstance(self.spread_limit, int) or self.spread_limit < 0:
            raise ParameterError(f"{self.name}: spread_limit = {self.spread_limit!r} must be a whole number "
                                 f"of at least 0")
        for label, value in (("ring_margin", self.ring_margin), ("ring_width", self.ring_width)):
            if not pdk.on_grid(value):
                raise ParameterError(f"{self.name}: {label} = {value} um is off the {pdk.GRID} um grid")
        if not isinstance(self.snake, bool):
            raise ParameterError(f"{self.name}: snake = {self.snake!r} must be True or False")
        self._check_pinned()
        if self.ring_margin < RING_MARGIN:
            raise ParameterError(f"{self.name}: ring_margin = {self.ring_margin} um is below {RING_MARGIN} um")
        if self.ring_width < pdk.TAP_MIN_WIDTH:
            raise ParameterError(f"{self.name}: ring_width = {self.ring_width} um is below the tap minimum "
                                 f"{pdk.TAP_MIN_WIDTH} um")
        return self

    def _check_pinned(self):
        if not isinstance(self.pinned, tuple):
            raise ParameterError(f"{self.name}: pinned = {self.pinned!r} must be a tuple of (row, names)")
        rows, names = set(), set()
        for entry in self.pinned:
            if not (isinstance(entry, tuple) and len(entry) == 2 and isinstance(entry[1], tuple)):
                raise ParameterError(f"{self.name}: pinned entry {entry!r} is not (row, tuple of names)")
            row, members = entry
            if not isinstance(row, int) or isinstance(row, bool) or not 0 <= row < self.rows:
                raise ParameterError(f"{self.name}: pinned row {row!r} is not one of the {self.rows} rows")
            if row in rows:
                raise ParameterError(f"{self.name}: pinned row {row} is given twice")
            if not members:
                raise ParameterError(f"{self.name}: pinned row {row} names no instance")
            for name in members:
                if not isinstance(name, str) or name in names:
                    raise ParameterError(f"{self.name}: pinned instance {name!r} is not a name or is given twice")
                names.add(name)
            rows.add(row)


def _um(value):
    return value / NM


def _nm(value):
    return int(round(value * NM))


def _ceil(value):
    return -(-value // GRID) * GRID


def _floor(value):
    return value // GRID * GRID


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

@dataclass
class KitCell:
    name: str
    drawing: gdstk.Cell
    width: int
    metal: kdb.Region       # all Metal1
    pins: dict              # pin: Metal1 polygons of the pin, cell frame
    access: dict            # pin: via centres that the pin's own Metal1 encloses


def read_directions(path):
    """Pin directions of every macro in a LEF file."""
    directions, macro, pin = {}, None, None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "MACRO" and len(words) > 1:
            macro, pin = words[1], None
            directions[macro] = {}
        elif words[0] == "PIN" and len(words) > 1 and macro:
            pin = words[1]
        elif words[0] == "DIRECTION" and len(words) > 1 and macro and pin:
            directions[macro][pin] = words[1].rstrip(";")
        elif words[0] == "END" and len(words) > 1 and words[1] == macro:
            macro, pin = None, None
    return directions


def _eroded(region, half_x, half_y):
    """Centres of the boxes of half sides HALF_X by HALF_Y that REGION holds whole."""
    if region.is_empty():
        return kdb.Region()
    frame = kdb.Region(region.bbox().enlarged(half_x + 10, half_y + 10))
    return (region - (frame - region).minkowski_sum(kdb.Box(-half_x, -half_y, half_x, half_y))).merged()


def via_centres(metal):
    """Via1 centres that METAL encloses by the side enclosure all round and the endcap on two opposite sides."""
    half = VIA // 2
    return (_eroded(metal, half + END, half + SIDE) + _eroded(metal, half + SIDE, half + END)).merged()


class Kit:
    """The kit's stdcell layouts, read at build time."""

    def __init__(self, kit):
        root = pdk.kit_root(kit)
        self.gds, self.lef, self.spice = root / KIT_GDS, root / KIT_LEF, root / KIT_SPICE
        for path in (self.gds, self.lef, self.spice):
            if not path.is_file():
                raise ParameterError(f"the kit file {path} is missing")
        self.library = {cell.name: cell for cell in gdstk.read_gds(str(self.gds)).cells}
        self.layout = kdb.Layout()
        self.layout.read(str(self.gds))
        if abs(self.layout.dbu - 1 / NM) > 1e-12:
            raise ParameterError(f"{self.gds}: database unit {self.layout.dbu} um, expected {1 / NM} um")
        self.directions = read_directions(self.lef)
        self.cells = {}

    def has(self, name):
        return name in self.library and self.layout.has_cell(name)

    def cell(self, name):
        if name not in self.cells:
            self.cells[name] = self._read(name)
        return self.cells[name]

    def _read(self, name):
        cell = self.layout.cell(name)
        metal = kdb.Region(cell.begin_shapes_rec(self.layout.layer(*pdk.layer("Metal1")))).merged()
        boundary = kdb.Region(cell.begin_shapes_rec(self.layout.layer(189, 4)))
        if boundary.is_empty():
            raise ParameterError(f"the kit cell {name} has no prBoundary")
        box = boundary.bbox()
        if box.left != 0 or box.bottom != 0 or box.height() != ROW or box.width() % SITE:
            raise ParameterError(f"the kit cell {name} is not a whole number of {SITE / NM} by {ROW / NM} um sites")
        pins = {}
        texts = cell.begin_shapes_rec(self.layout.layer(*pdk.text_layer("Metal1")))
        while not texts.at_end():
            shape = texts.shape()
            if shape.is_text() and shape.text_string not in SUPPLY_PINS:
                point = texts.trans() * shape.text.trans.disp
                probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                found = metal.interacting(probe)
                if found.is_empty():
                    raise ParameterError(f"the label {shape.text_string} of the kit cell {name} lies on no Metal1")
                pins[shape.text_string] = pins.get(shape.text_string, kdb.Region()) + found
            texts.next()
        pins = {pin: region.merged() for pin, region in pins.items()}
        return KitCell(name, self.library[name], box.width(), metal, pins,
                       {pin: via_centres(region) for pin, region in pins.items()})


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@dataclass
class Net:
    name: str
    pins: list              # (instance, pin)
    port: str = None        # "input" or "output" for a module port


def read_netlist(params, kit):
    """The parsed netlist and its nets; refuses what cannot be laid out."""
    try:
        netlist = clock_generator.parse_netlist(params.netlist)
    except clock_generator.CountError as error:
        raise ParameterError(f"{params.name}: {error}") from None
    for instance in netlist.instances:
        if not kit.has(instance.cell):
            raise ParameterError(f"{params.name}: instance {instance.name} uses cell {instance.cell}, which the "
                                 f"kit's GDS ({kit.gds.name}) lacks")
        cell = kit.cell(instance.cell)
        for pin in instance.pins:
            if pin not in SUPPLY_PINS and pin not in cell.pins:
                raise ParameterError(f"{params.name}: instance {instance.name}: the kit cell {instance.cell} has no "
                                     f"pin {pin}")

    if params.rows > len(netlist.instances):
        raise ParameterError(f"{params.name}: rows = {params.rows} is more than the {len(netlist.instances)} "
                             f"instances of {params.netlist}")

    nets = {}
    for instance in netlist.instances:
        for pin, net in instance.pins.items():
            if pin not in SUPPLY_PINS:
                nets.setdefault(net, Net(net, [])).pins.append((instance.name, pin))
    cells = {instance.name: instance.cell for instance in netlist.instances}
    for port in netlist.ports:
        if port not in nets:
            raise ParameterError(f"{params.name}: port {port} connects to no cell pin")
        directions = []
        for name, pin in nets[port].pins:
            direction = kit.directions.get(cells[name], {}).get(pin)
            if direction is None:
                raise ParameterError(f"{params.name}: the kit's LEF ({kit.lef.name}) gives no direction for pin "
                                     f"{pin} of {cells[name]}")
            directions.append(direction)
        nets[port].port = "output" if "OUTPUT" in directions else "input"
    for net in nets.values():
        if net.port is None and len(net.pins) < 2:
            name, pin = net.pins[0]
            raise ParameterError(f"{params.name}: net {net.name} has the single pin {name}.{pin} and is no port")
    return netlist, nets


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

@dataclass
class Slot:
    cell: KitCell
    instance: object = None     # netlist instance, None for a fill
    x: int = 0
    pinned: bool = False


def balanced_rows(widths, count):
    """Split WIDTHS, in order, into COUNT consecutive runs with the widest run as narrow as can be."""
    count = min(count, len(widths))
    sums = [0]
    for width in widths:
        sums.append(sums[-1] + width)
    size = len(widths)
    best = [[math.inf] * (size + 1) for _ in range(count + 1)]
    cut = [[0] * (size + 1) for _ in range(count + 1)]
    best[0][0] = 0
    for runs in range(1, count + 1):
        for end in range(1, size + 1):
            for start in range(runs - 1, end):
                value = max(best[runs - 1][start], sums[end] - sums[start])
                if value < best[runs][end]:
                    best[runs][end], cut[runs][end] = value, start
    bounds, end = [], size
    for runs in range(count, 0, -1):
        bounds.append((cut[runs][end], end))
        end = cut[runs][end]
    return list(reversed(bounds))


def fill_run(kit, width):
    """Kit fill cells that cover WIDTH nm, widest first."""
    slots = []
    for name in FILLS:
        cell = kit.cell(name)
        while width >= cell.width:
            slots.append(Slot(cell))
            width -= cell.width
    return slots


@dataclass(frozen=True)
class Wiring:
    """The netlist as numbers, for the wirelength of a placement.

    widths  nm, of each instance in the netlist's order
    nets    of each net, its pins as (instance, x of the pin in its cell)
    ports   of each net, None, "input" (left edge) or "output" (right edge)
    """

    widths: tuple
    nets: tuple
    ports: tuple


def wiring(kit, netlist, nets):
    index = {instance.name: number for number, instance in enumerate(netlist.instances)}
    cells = [kit.cell(instance.cell) for instance in netlist.instances]

    def offset(name, pin):
        cell = cells[index[name]]
        box = (cell.access[pin] if not cell.access[pin].is_empty() else cell.pins[pin]).bbox()
        return (box.left + box.right) // 2

    return Wiring(tuple(cell.width for cell in cells),
                  tuple(tuple((index[name], offset(name, pin)) for name, pin in net.pins) for net in nets.values()),
                  tuple(net.port for net in nets.values()))


def row_positions(wiring, rows, tails=None, limit=0):
    """Left edge and row of each instance, the rows of instance numbers abutted from x = 0.

    TAILS holds, for some rows, instance numbers abutted so that the last
    ends at LIMIT.
    """
    x, row_of = [0] * len(wiring.widths), [0] * len(wiring.widths)
    for row, run in enumerate(rows):
        left = 0
        for instance in run:
            x[instance], row_of[instance] = left, row
            left += wiring.widths[instance]
    for row, run in (tails or {}).items():
        left = limit - sum(wiring.widths[instance] for instance in run)
        for instance in run:
            x[instance], row_of[instance] = left, row
            left += wiring.widths[instance]
    return x, row_of


def half_perimeter(pins, port, x, row_of, left, right):
    """Half perimeter of one net in nm, a port reaching to its edge."""
    xs = [x[instance] + offset for instance, offset in pins]
    ys = [row_of[instance] for instance, _ in pins]
    if port == "input":
        xs.append(left)
    elif port == "output":
        xs.append(right)
    return max(xs) - min(xs) + (max(ys) - min(ys)) * ROW


def routed_length(pins, port, x, row_of, left, right):
    """Length in nm of the wires that the router draws for one net, its pins' own verticals left out.

    A trunk in each row spans the net's pins there, the trunk of a port
    nearest its edge reaches the edge, and a riser joins the trunks where
    they need the least extension, at a median of their ends.
    """
    spans = {}
    for instance, offset in pins:
        place, row = x[instance] + offset, row_of[instance]
        span = spans.get(row)
        if span is None:
            spans[row] = [place, place]
        elif place < span[0]:
            span[0] = place
        elif place > span[1]:
            span[1] = place
    if port == "input":
        min(spans.values(), key=lambda span: span[0])[0] = left
    elif port == "output":
        max(spans.values(), key=lambda span: span[1])[1] = right
    if len(spans) == 1:
        low, high = next(iter(spans.values()))
        return high - low
    ends = sorted(end for span in spans.values() for end in span)
    riser = ends[len(ends) // 2]
    length = (max(spans) - min(spans)) * ROW
    for low, high in spans.values():
        length += high - low + (low - riser if low > riser else riser - high if riser > high else 0)
    return length


def placement_cost(pins, port, x, row_of, left, right):
    """Routed length of one net raised to LONG_NETS, against a length of SCALE, so that the annealing
    shortens long nets first."""
    return SCALE * (routed_length(pins, port, x, row_of, left, right) / SCALE) ** LONG_NETS


def wirelength(wiring, rows, left, right, measure=half_perimeter, tails=None, limit=0):
    """Total wirelength in nm of ROWS of instance numbers (and TAILS ending at LIMIT) by MEASURE, ports at
    LEFT and RIGHT."""
    x, row_of = row_positions(wiring, rows, tails, limit)
    return sum(measure(pins, port, x, row_of, left, right) for pins, port in zip(wiring.nets, wiring.ports))


def anneal(wiring, rows, limit, left, right, moves=MOVES, seed=SEED, measure=placement_cost, tails=None):
    """ROWS of instance numbers reordered by annealing their wirelength by MEASURE.

    A move swaps two instances, takes one to any place of any row, or takes
    one beside an instance that shares a net with it. A row never grows
    past LIMIT nm nor empties, and each nm that a row of the start runs
    past LIMIT costs OVERFLOW, so that the row shrinks. The temperature
    falls geometrically from HEAT to COLD over a fixed count of MOVES drawn
    from SEED, so the result depends on the netlist alone. The instances of
    TAILS never move; each tail ends at LIMIT and takes its row alone.
    """
    tails = tails or {}
    rows = [list(run) for run in rows]
    count = len(wiring.widths)
    movable = sorted(instance for run in rows for instance in run)
    can_move = set(movable)
    room = [0 if row in tails else limit for row in range(len(rows))]
    by_instance = [[] for _ in range(count)]
    for net, pins in enumerate(wiring.nets):
        for instance in sorted({instance for instance, _ in pins}):
            by_instance[instance].append(net)
    neighbours = [sorted({other for net in by_instance[instance] for other, _ in wiring.nets[net]} & can_move
                         - {instance})
                  for instance in range(count)]
    x, row_of = row_positions(wiring, rows, tails, limit)
    lengths = [measure(pins, port, x, row_of, left, right) for pins, port in zip(wiring.nets, wiring.ports)]
    filled = [sum(wiring.widths[instance] for instance in run) for run in rows]

    random = Random(seed)
    for step in range(moves):
        temperature = HEAT * (COLD / HEAT) ** (step / moves)
        first = movable[random.randrange(len(movable))]
        first_row = row_of[first]
        first_place = rows[first_row].index(first)
        kind = random.random()
        if kind < 1 / 3:
            second = movable[random.randrange(len(movable))]
            if second == first:
                continue
            second_row = row_of[second]
            second_place = rows[second_row].index(second)
            change = wiring.widths[second] - wiring.widths[first]
            if first_row != second_row and (change > 0 and filled[first_row] + change > room[first_row]
                                            or change < 0 and filled[second_row] - change > room[second_row]):
                continue
            rows[first_row][first_place], rows[second_row][second_place] = second, first

            def undo():
                rows[first_row][first_place], rows[second_row][second_place] = first, second
        else:
            near = neighbours[first][random.randrange(len(neighbours[first]))] \
                if kind >= 2 / 3 and neighbours[first] else None
            second_row = random.randrange(len(rows)) if near is None else row_of[near]
            if second_row in tails:
                continue
            width = wiring.widths[first]
            if second_row != first_row and (filled[second_row] + width > room[second_row]
                                            or len(rows[first_row]) == 1 and first_row not in tails):
                continue
            rows[first_row].pop(first_place)
            if near is None:
                second_place = random.randrange(len(rows[second_row]) + 1)
            else:
                second_place = rows[second_row].index(near) + random.randrange(2)
            rows[second_row].insert(second_place, first)
            change = -width

            def undo():
                rows[second_row].pop(second_place)
                rows[first_row].insert(first_place, first)

        # only the instances from the first place changed onwards move
        if first_row == second_row:
            starts = {first_row: min(first_place, second_place)}
        else:
            starts = {first_row: first_place, second_row: second_place}
        before = []
        for row, start in starts.items():
            position = sum(wiring.widths[instance] for instance in rows[row][:start])
            for instance in rows[row][start:]:
                before.append((instance, x[instance], row_of[instance]))
                x[instance], row_of[instance] = position, row
                position += wiring.widths[instance]
        moved = sorted({net for instance, place, row in before if (x[instance], row_of[instance]) != (place, row)
                        for net in by_instance[instance]})
        fresh = [measure(wiring.nets[net], wiring.ports[net], x, row_of, left, right) for net in moved]
        delta = sum(fresh) - sum(lengths[net] for net in moved)
        if first_row != second_row:
            first_room, second_room = room[first_row], room[second_row]
            delta += OVERFLOW * (max(0, filled[first_row] + change - first_room) - max(0, filled[first_row] - first_room)
                                 + max(0, filled[second_row] - change - second_room)
                                 - max(0, filled[second_row] - second_room))
        if delta <= 0 or random.random() < math.exp(-delta / temperature):
            for net, length in zip(moved, fresh):
                lengths[net] = length
            if first_row != second_row:
                filled[first_row] += change
                filled[second_row] -= change
        else:
            undo()
            for instance, place, row in before:
                x[instance], row_of[instance] = place, row
    return rows


class Placement:
    """Rows of abutted cells; even rows upright from y = row * ROW, odd rows mirrored to share the rails.

    The cells start in the netlist's order, cut into rows of balanced width
    (with SNAKE the odd rows run from right to left). STARTS runs of MOVES
    annealing moves each then shorten the nets, each row kept within
    ROW_SLACK of an even share, and the run of the least cost is kept.
    PINNED gives, for some rows, the cells that the row holds alone, in the
    order given and ending at the right edge; they never move, and the other
    cells fill the other rows in the netlist's order before the annealing.
    LENGTH and START_LENGTH are
    the half-perimeter wirelength of the rows kept and of the netlist's order.
    """

    def __init__(self, kit, netlist, nets, rows, snake=False, moves=MOVES, edges=(0, 0), pinned=()):
        self.kit = kit
        instances = list(netlist.instances)
        self.wiring = wiring(kit, netlist, nets)
        widths = self.wiring.widths
        number = {instance.name: index for index, instance in enumerate(instances)}
        tails = {}
        for row, names in pinned:
            missing = [name for name in names if name not in number]
            if missing:
                raise ParameterError(f"pinned instance {missing[0]} is not in the netlist")
            tails[row] = [number[name] for name in names]
        taken = {index for run in tails.values() for index in run}
        free = [index for index in range(len(instances)) if index not in taken]

        open_rows = rows - len(tails)
        share = int(sum(widths[index] for index in free) / max(open_rows, 1) * ROW_SLACK)
        self.limit = -(-max(max(widths), share, *(sum(widths[index] for index in run) for run in tails.values()))
                       // SITE) * SITE
        if tails:
            order = self._filled(free, widths, tails, rows)
        else:
            order = [list(range(start, end)) for start, end in balanced_rows(widths, rows)]
            self.limit = max(max(widths), int(sum(widths) / len(order) * ROW_SLACK))
        order = [run[::-1] if snake and index % 2 else run for index, run in enumerate(order)]
        self.left, self.right = edges[0], self.limit + edges[1]
        self.start_length = wirelength(self.wiring, order, self.left, self.right, tails=tails, limit=self.limit)
        if moves:
            tried = []
            for seed in range(SEED, SEED + STARTS):
                found = anneal(self.wiring, order, self.limit, self.left, self.right, moves, seed, tails=tails)
                tried.append((wirelength(self.wiring, found, self.left, self.right, placement_cost, tails, self.limit),
                               seed, found))
            order = min(tried)[2]
        self.length = wirelength(self.wiring, order, self.left, self.right, tails=tails, limit=self.limit)
        self.rows = [[Slot(kit.cell(instances[index].cell), instances[index]) for index in run]
                     + [Slot(kit.cell(instances[index].cell), instances[index], pinned=True)
                        for index in tails.get(row, ())]
                     for row, run in enumerate(order)]
        self.pinned = bool(tails)
        self.inserted = 0
        self.arrange()

    def _filled(self, free, widths, tails, rows):
        """FREE in the netlist's order, cut at balanced width into the rows that are not pinned."""
        open_rows = [row for row in range(rows) if row not in tails]
        if not open_rows or len(free) < len(open_rows):
            raise ParameterError(f"{len(free)} cells that are not pinned cannot fill the {len(open_rows)} rows that "
                                 f"are not pinned")
        order = [[] for _ in range(rows)]
        for row, (start, end) in zip(open_rows, balanced_rows([widths[index] for index in free], len(open_rows))):
            order[row] = free[start:end]
        return order

    def arrange(self):
        for run in self.rows:
            while run and run[-1].instance is None:
                run.pop()
            first = next((place for place, slot in enumerate(run) if slot.pinned), None)
            while first and run[first - 1].instance is None:
                run.pop(first - 1)
                first -= 1
        width = max(sum(slot.cell.width for slot in run) for run in self.rows)
        if self.pinned:
            width = max(width, self.limit)
        for run in self.rows:
            gap = width - sum(slot.cell.width for slot in run)
            first = next((place for place, slot in enumerate(run) if slot.pinned), len(run))
            run[first:first] = fill_run(self.kit, gap)
            x = 0
            for slot in run:
                slot.x = x
                x += slot.cell.width
        self.width = width

    def spread(self, lost, crowd):
        """One fill site in each row, to part the cells of CROWD around the cell LOST.

        Where CROWD lies in one row, the site goes left of its rightmost cell.
        Otherwise the cells of CROWD in the highest row move right against
        those in the rows below, so that two rows never take turns: the site
        goes left of the first of them, and in every other row right of its
        last cell of CROWD. Elsewhere a row takes its site at its first cell
        boundary right of LOST. The cells right of the sites keep their places
        against each other.
        """
        where = self.where()
        rows = {where[name][0] for name in crowd}
        top = max(rows)
        members = sorted((where[name][1].x, name) for name in crowd if where[name][0] == top)
        moved = where[members[-1][1] if len(rows) == 1 else members[0][1]][1]
        for index, run in enumerate(self.rows):
            if index == top:
                place = run.index(moved)
            elif index in rows:
                place = max(position for position, slot in enumerate(run)
                            if slot.instance is not None and slot.instance.name in crowd) + 1
            else:
                place = next((position for position, slot in enumerate(run) if slot.x > where[lost][1].x), len(run))
            run.insert(place, Slot(self.kit.cell("sg13g2_fill_1")))
        self.inserted += 1
        self.arrange()

    def edges(self, params):
        """Left and right edge of the block: the ring's outer sides."""
        reach = _nm(params.ring_margin) + _nm(params.ring_width)
        return -STRAP_ZONE - reach, self.width + reach

    def where(self):
        return {slot.instance.name: (row, slot) for row, slot in self.slots() if slot.instance is not None}

    def slots(self):
        for row, run in enumerate(self.rows):
            for slot in run:
                yield row, slot

    @staticmethod
    def transform(row, slot):
        if row % 2:
            return kdb.Trans(kdb.Trans.M0, kdb.Vector(slot.x, (row + 1) * ROW))
        return kdb.Trans(kdb.Vector(slot.x, row * ROW))

    @property
    def height(self):
        return len(self.rows) * ROW

    @property
    def fill_count(self):
        return sum(1 for _, slot in self.slots() if slot.instance is None)

    def metal(self):
        region = kdb.Region()
        for row, slot in self.slots():
            region += slot.cell.metal.transformed(self.transform(row, slot))
        return region.merged()


# ------------------------------------------------------------------------------
# Pin access
# ------------------------------------------------------------------------------

@dataclass
class Pin:
    instance: str
    cell: str
    pin: str
    net: str
    metal: kdb.Region       # the pin's Metal1, placed
    centres: kdb.Region     # Via1 centres that work, placed
    pad: bool               # a Metal1 pad joins the via to the pin
    x: int = None
    y: int = None
    direction: str = None   # "up" or "down" when the column is shared with a pin of the same cell
    partner: object = None
    reach: tuple = None     # first and last row whose bands hold the vertical, None for a column of its own

    @property
    def name(self):
        return f"{self.instance}.{self.pin}"

    def spans(self):
        boxes = (polygon.bbox() for polygon in self.centres.each())
        return sorted((_ceil(box.left), _floor(box.right)) for box in boxes if _ceil(box.left) <= _floor(box.right))

    def heights(self, x):
        """Via centre heights that work at X, as (low, high) runs on the grid."""
        cut = self.centres & kdb.Region(kdb.Box(x - 1, -10 ** 9, x + 1, 10 ** 9))
        runs = [(_ceil(box.bottom), _floor(box.top)) for box in (polygon.bbox() for polygon in cut.each())]
        return sorted((low, high) for low, high in runs if low <= high)


def pad_centres(metal, others):
    """Via centres with a Metal1 pad (endcaps up and down) that keeps the space to OTHERS."""
    half = VIA // 2
    keep_out = others.minkowski_sum(kdb.Box(-(half + SIDE + METAL1_SPACE), -(half + END + METAL1_SPACE),
                                            half + SIDE + METAL1_SPACE, half + END + METAL1_SPACE))
    return (metal - keep_out).merged()


def band(reach, rows):
    """Via centre heights whose verticals stay inside the bands of the rows of REACH, the outer rows' bands
    open outwards."""
    first, last = reach
    low = first * ROW + BAND_EDGE if first > 0 else -10 ** 9
    high = (last + 1) * ROW - BAND_EDGE if last < rows - 1 else 10 ** 9
    return low, high


def overlap(one, other):
    return one is None or other is None or (one[0] <= other[1] and other[0] <= one[1])


def access(placement, nets, reaches):
    """Every pin of the netlist with its placed Metal1 and the via centres that reach it.

    A pin whose via fits in the bands of the rows that REACHES gives for
    its net and row, by default its own row, keeps its vertical there, and
    so shares its column with pins of the other rows. None in REACHES
    leaves the pins a column of their own.
    """
    instances = placement.where()
    everything = placement.metal()
    pins = []
    for net in nets.values():
        for name, pin in net.pins:
            row, slot = instances[name]
            trans = Placement.transform(row, slot)
            metal = slot.cell.pins[pin].transformed(trans)
            centres = slot.cell.access[pin].transformed(trans)
            pad = centres.is_empty()
            if pad:
                window = kdb.Region(metal.bbox().enlarged(2000, 2000))
                centres = pad_centres(metal, (everything & window) - metal)
            reach = reaches.get((net.name, row), (row, row))
            if reach is not None:
                low, high = band(reach, len(placement.rows))
                inside = centres & kdb.Region(kdb.Box(-10 ** 9, low, 10 ** 9, high))
                centres, reach = (inside, reach) if not inside.is_empty() else (centres, None)
            pins.append(Pin(name, slot.cell.name, pin, net.name, metal, centres, pad, reach=reach))
    return pins


def _bounds(net, pins):
    """Lowest and highest track of NET that its pins sharing a column allow."""
    floor, ceiling = -math.inf, math.inf
    for pin in pins:
        if pin.net == net and pin.direction == "up":
            floor = max(floor, pin.y)
        elif pin.net == net and pin.direction == "down":
            ceiling = min(ceiling, pin.y)
    return floor, ceiling


def _pair(pin, partner, placed, limit):
    """Share a column with PARTNER of the same cell, one via going down and the other up.

    The two Metal2 verticals then meet end to end, so their via centres lie
    a via, two endcaps and the Metal2 space apart. PIN stays PITCH from the
    other PLACED pins and left of LIMIT, and each net keeps room for a track
    between its pins that go up and those that go down.
    """
    theirs = partner.heights(partner.x)
    taken = [other.x for other in placed if other is not partner]
    mine_floor, mine_ceiling = _bounds(pin.net, placed)
    their_floor, their_ceiling = _bounds(partner.net, placed)

    def room(floor, ceiling):
        return ceiling - floor >= PITCH

    options = []
    for low, high in pin.spans():
        for x in range(max(low, partner.x - PITCH + GRID), min(high, partner.x + PITCH - GRID, limit) + 1, GRID):
            mine = pin.heights(x)
            if not mine or not theirs or any(abs(x - other) < PITCH for other in taken):
                continue
            down, up = mine[0][0], theirs[-1][1]
            if (up - down >= PAIR_GAP and room(mine_floor, min(mine_ceiling, down))
                    and room(max(their_floor, up), their_ceiling)):
                options.append((abs(x - partner.x), -x, down, "down", up, "up"))
            up, down = mine[-1][1], theirs[0][0]
            if (up - down >= PAIR_GAP and room(max(mine_floor, up), mine_ceiling)
                    and room(their_floor, min(their_ceiling, down))):
                options.append((abs(x - partner.x), -x, up, "up", down, "down"))
    if not options:
        return False
    _, x, pin.y, pin.direction, partner.y, partner.direction = max(options)
    pin.x = -x
    pin.partner, partner.partner = partner, pin
    return True


class Column:
    """One pin free to move along its spans, or two pins of one cell already sharing a column."""

    def __init__(self, pins):
        self.pins = pins
        self.name = "+".join(pin.name for pin in pins)
        if len(pins) == 1:
            self.offsets, self.spans = [0], pins[0].spans()
        else:
            left = min(pin.x for pin in pins)
            self.offsets, self.spans = [pin.x - left for pin in pins], [(left, left)]
        self.width = max(self.offsets)
        self.deadline = max((high for _, high in self.spans), default=-math.inf)
        self.release = min((low for low, _ in self.spans), default=math.inf)
        self.key = (self.release, self.name)
        self.reach = pins[0].reach if all(pin.reach == pins[0].reach for pin in pins) else None
        self.lanes = None if self.reach is None else range(self.reach[0], self.reach[1] + 1)

    def begins(self, starts):
        """Where the column may go, after the columns that it must keep PITCH from."""
        if self.lanes is None:
            return max(starts.values())
        return max(starts[lane] for lane in self.lanes)

    def moves(self, starts, x):
        """STARTS once the column is at X."""
        after = x + self.width + PITCH
        if self.lanes is None:
            return {lane: after for lane in starts}
        return {**starts, **{lane: after for lane in self.lanes}}

    def clashes(self, pin):
        return overlap(self.reach, pin.reach)

    def next_x(self, start):
        start = _ceil(start)
        found = [max(low, start) for low, high in self.spans if high >= max(low, start)]
        return min(found, default=None)

    def place(self, x):
        if len(self.pins) == 1:
            pin = self.pins[0]
            low, high = max(pin.heights(x), key=lambda run: (run[1] - run[0], -run[0]))
            pin.x, pin.y = x, _floor((low + high) // 2)

    def clear(self):
        if len(self.pins) == 1:
            self.pins[0].x = self.pins[0].y = None


class AccessError(Exception):
    def __init__(self, column, blockers):
        super().__init__(column.name)
        self.column = column
        self.blockers = blockers


class Exhausted(Exception):
    pass


def assign_columns(columns, pairing=False, budget=BUDGET):
    """A Metal2 column for every pin, PITCH from every other in its way.

    A column in the band of a row is in the way of the others of that row and
    of the columns of their own. Sweeps from the left. At each step one of the
    columns that fit within a pitch of the leftmost free place takes its place,
    the one whose last place comes first tried first, and the search goes back
    on a column left behind.
    With PAIRING a pin left behind may instead share the column of a pin of
    its own cell, the two going opposite ways. Raises AccessError with the
    column left behind furthest right and the pins in its way.
    """
    pending = sorted(columns, key=lambda column: column.key)
    placed = []
    worst = []
    nodes = 0

    def pins():
        return [pin for column in placed for pin in column.pins]

    def crowd(lost):
        """Pins placed, or free to be placed, in the way of the columns of the cell of LOST near its pins."""
        instance = lost.pins[0].instance
        own = [column for column in columns if column.pins[0].instance == instance]
        spans = [span for column in own for span in column.spans]
        low, high = min(low for low, _ in spans) - PITCH, max(high for _, high in spans) + PITCH
        waiting = [pin for column in pending if any(start < high and end > low for start, end in column.spans)
                   for pin in column.pins]
        return [pin for pin in pins() + waiting if any(column.clashes(pin) for column in own)
                and (pin.x is None or low < pin.x < high)]

    def take(column, x):
        column.place(x)
        pending.remove(column)
        placed.append(column)

    def give_back(column):
        column.clear()
        placed.remove(column)
        bisect.insort(pending, column, key=lambda column: column.key)

    def options(starts):
        """Next place of each pending column that could be lost or taken now, in the order of release."""
        found, leftmost, latest = [], math.inf, max(starts.values())
        for column in pending:
            if column.release >= leftmost + PITCH and column.release > latest:
                break
            x = column.next_x(column.begins(starts))
            found.append((x, column))
            if x is not None:
                leftmost = min(leftmost, x)
        return found

    def pair(column, starts):
        pin = column.pins[0]
        start = column.begins(starts)
        for partner in sorted((other for other in pins() if other.instance == pin.instance
                               and other.partner is None and other.net != pin.net),
                              key=lambda other: (abs(other.x - column.deadline), other.name)):
            kept = partner.y, partner.direction
            if _pair(pin, partner, pins(), start - PITCH):
                pending.remove(column)
                placed.append(column)
                if search(starts):
                    return True
                placed.remove(column)
                bisect.insort(pending, column, key=lambda column: column.key)
                pin.x = pin.y = pin.direction = pin.partner = partner.partner = None
                partner.y, partner.direction = kept
        return False

    def search(starts):
        nonlocal nodes
        nodes += 1
        if nodes > budget:
            raise Exhausted
        if not pending:
            return True
        found = options(starts)
        lost = sorted((column for x, column in found if x is None), key=lambda column: (column.deadline, column.name))
        if lost:
            column = lost[0]
            if pairing and len(column.pins) == 1 and pair(column, starts):
                return True
            if not worst or column.begins(starts) > worst[0]:
                worst[:] = [column.begins(starts), column, crowd(column)]
            return False
        leftmost = min(x for x, _ in found)
        choices = sorted((column.deadline, x, column.name, column) for x, column in found if x < leftmost + PITCH)
        for _, x, _, column in choices[:BRANCHES]:
            take(column, x)
            if search(column.moves(starts, x)):
                return True
            give_back(column)
        return False

    lanes = {lane for column in columns if column.lanes is not None for lane in column.lanes} | {None}
    try:
        found = search({lane: -math.inf for lane in lanes})
    except Exhausted:
        found = False
    if not found:
        raise AccessError(worst[1], worst[2])
    return [pin for column in placed for pin in column.pins]


def cell_columns(pins):
    """Columns of the pins of one instance on their own, pairs where the cell allows no other way."""
    try:
        assign_columns([Column([pin]) for pin in pins])
    except AccessError:
        assign_columns([Column([pin]) for pin in pins], pairing=True)
    columns, seen = [], set()
    for pin in pins:
        if pin.partner is None:
            pin.x = pin.y = None
            columns.append(Column([pin]))
        elif pin.name not in seen:
            seen.update((pin.name, pin.partner.name))
            columns.append(Column([pin, pin.partner]))
    return columns


# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

@dataclass
class Trunk:
    net: Net
    row: int                # row of its pins
    reach: tuple            # rows whose bands its pins' verticals keep to, None for columns of their own
    pins: list
    low: int                # x span of the Metal3 wire
    high: int
    floor: int = -math.inf  # y range its track may take
    ceiling: int = math.inf
    port: str = None        # "input" or "output" where the trunk reaches the block's edge
    y: int = None


@dataclass
class Riser:
    net: Net
    x: int
    trunks: list            # of the net, one in each row it touches
    rows: tuple = None      # first and last row whose bands hold its Metal4


class TrackError(Exception):
    def __init__(self, net, row):
        super().__init__(net)
        self.net, self.row = net, row


class RiserError(Exception):
    pass


def trunk_range(net, pins, rows):
    """Track heights that a trunk of NET over PINS may take: between its pins sharing a column, and inside
    the bands of their rows."""
    floor, ceiling = _bounds(net, pins)
    reaches = {pin.reach for pin in pins if pin.net == net and pin.reach is not None}
    for reach in reaches:
        low, high = band(reach, rows)
        floor, ceiling = max(floor, low), min(ceiling, high)
    return floor, ceiling


def by_row(pins, rows_of):
    """PINS of each net in each row, as {(net, row): pins}."""
    groups = {}
    for pin in pins:
        groups.setdefault((pin.net, rows_of[pin.instance]), []).append(pin)
    return groups


def _extension(trunk, x):
    half = VIA // 2 + END
    return max(0, trunk.low + half - x, x - trunk.high + half)


def place_risers(risers, rows, width):
    """Metal4 column of each riser, over the rows of cells WIDTH long: where its trunks need the least
    extension, PITCH from the risers whose rows it shares. Nets with the most trunks go first."""
    placed = []
    for riser in sorted(risers, key=lambda riser: (-len(riser.trunks), riser.net.name)):
        reaches = [trunk.reach or (0, rows - 1) for trunk in riser.trunks]
        rows_taken = min(first for first, _ in reaches), max(last for _, last in reaches)
        half = VIA // 2 + END
        blocking = [other.x for other, span in placed if span[0] <= rows_taken[1] and rows_taken[0] <= span[1]]
        candidates = {_ceil(trunk.low + half) for trunk in riser.trunks}
        candidates |= {_floor(trunk.high - half) for trunk in riser.trunks}
        candidates |= {x + step for x in blocking for step in (-PITCH, PITCH)}
        fitting = [x for x in sorted(candidates) if half <= x <= width - half
                   and all(abs(x - other) >= PITCH for other in blocking)]
        if not fitting:
            raise RiserError(riser.net.name)
        riser.x = min(fitting, key=lambda x: (sum(_extension(trunk, x) for trunk in riser.trunks), x))
        for trunk in riser.trunks:
            trunk.low, trunk.high = min(trunk.low, riser.x - half), max(trunk.high, riser.x + half)
        riser.rows = rows_taken
        placed.append((riser, rows_taken))
    return risers


def trunks(nets, pins, rows, rows_of, reaches, width, left_edge, right_edge):
    """A Metal3 trunk for the pins of each net in each row, and a Metal4 riser joining the trunks of a net
    that touches more than one row. A port's trunk nearest its edge reaches the edge."""
    half = VIA // 2 + END
    groups = by_row(pins, rows_of)
    found, risers = [], []
    for net in nets.values():
        own = []
        for row in range(rows):
            members = groups.get((net.name, row))
            if members:
                own.append(Trunk(net, row, reaches.get((net.name, row), (row, row)), members,
                                 min(pin.x for pin in members) - half,
                                 max(pin.x for pin in members) + half, *trunk_range(net.name, members, rows)))
        if net.port == "input":
            edge = min(own, key=lambda trunk: (trunk.low, trunk.row))
            edge.low, edge.port = left_edge, net.port
        elif net.port == "output":
            edge = min(own, key=lambda trunk: (-trunk.high, trunk.row))
            edge.high, edge.port = right_edge, net.port
        if len(own) > 1:
            # trunks joined by a riser keep to the bands of their reach, so
            # that risers of rows apart keep the Metal4 space
            for trunk in own:
                if trunk.reach is not None:
                    low, high = band(trunk.reach, rows)
                    trunk.floor, trunk.ceiling = max(trunk.floor, low), min(trunk.ceiling, high)
            risers.append(Riser(net, None, own))
        found += own
    place_risers(risers, rows, width)
    for trunk in found:
        if trunk.high - trunk.low < MIN_LENGTH:
            grow = _ceil((MIN_LENGTH - (trunk.high - trunk.low)) // 2 + 1)
            trunk.low, trunk.high = trunk.low - grow, trunk.high + grow
    return sorted(found, key=lambda trunk: (trunk.low, trunk.net.name, trunk.row)), risers


def _shared(one, other):
    return max(0, min(one[1], other[1]) - max(one[0], other[0]))


def assign_tracks(trunks, top, risers=(), first=()):
    """Metal3 tracks, PITCH apart, over the rows first and then above or below them.

    Left-edge assignment first: each trunk in turn from the left, those of
    the nets in FIRST before all others, takes the free track within its
    range that keeps its verticals shortest. Then in PASSES over the
    trunks, longest first, each moves to the free track where its verticals
    and COUPLING times the runs it shares with the trunks on the tracks on
    either side add up least, so that long trunks keep a free track beside
    them where there is room. A riser counts as a vertical to the middle of
    the range of each other trunk of its net. Returns the heights of the
    tracks in use; raises TrackError with the net and row of a trunk that
    finds no track.
    """
    tracks = {index: [] for index in range((top - 2 * WIRE) // PITCH + 1)}
    joined = {}
    for riser in risers:
        for trunk in riser.trunks:
            joined[id(trunk)] = [other for other in riser.trunks if other is not trunk]

    def height(index):
        return WIRE + index * PITCH

    def middle(trunk):
        if math.isfinite(trunk.floor) and math.isfinite(trunk.ceiling):
            return (trunk.floor + trunk.ceiling) // 2
        return trunk.row * ROW + ROW // 2

    def choose(trunk, beside):
        span = trunk.low, trunk.high
        targets = [pin.y for pin in trunk.pins] + [middle(other) for other in joined.get(id(trunk), [])]

        def free(index):
            if not trunk.floor <= height(index) <= trunk.ceiling:
                return False
            return all(span[1] + SPACE <= low or high + SPACE <= span[0] for low, high in tracks.get(index, []))

        def cost(index):
            shared = sum(_shared(span, other) for near in (index - 1, index + 1) for other in tracks.get(near, []))
            return sum(abs(height(index) - y) for y in targets) + beside * shared, index

        choices = [index for index in tracks if free(index)]
        if not choices:
            choices = [index for index in (max(tracks) + 1, min(tracks) - 1) if free(index)]
        if not choices:
            raise TrackError(trunk.net.name, trunk.row)
        index = min(choices, key=cost)
        tracks.setdefault(index, []).append(span)
        trunk.y = height(index)

    for trunk in sorted(trunks, key=lambda trunk: (trunk.net.name not in first, trunk.low, trunk.net.name, trunk.row)):
        choose(trunk, 0)
    for _ in range(PASSES):
        for trunk in sorted(trunks, key=lambda trunk: (trunk.low - trunk.high, trunk.low, trunk.net.name, trunk.row)):
            tracks[(trunk.y - WIRE) // PITCH].remove((trunk.low, trunk.high))
            choose(trunk, COUPLING)
    return sorted(height(index) for index, used in tracks.items() if used)


def place(params, kit, netlist, nets):
    """The placement of the netlist, its ports at the ring's outer sides."""
    reach = _nm(params.ring_margin) + _nm(params.ring_width)
    try:
        return Placement(kit, netlist, nets, params.rows, params.snake, params.moves, (-STRAP_ZONE - reach, reach),
                         params.pinned)
    except ParameterError as error:
        raise ParameterError(f"{params.name}: {error}") from None


def widened(reach, rows):
    """REACH with one more row, above where there is one, else below; None where it holds all rows."""
    first, last = reach
    if last + 1 < rows:
        return first, last + 1
    if first > 0:
        return first - 1, last
    return None


def route(params, kit, netlist, nets):
    """Placement, pin columns, tracks and risers.

    Every pin first keeps its vertical in the band of its own row. A trunk
    that finds no track goes first in the next assignment, and then widens
    the reach of its pins by a row at a time; a net whose trunk finds no
    room between its pins sharing a column loses the bands of all its pins.
    Where a column finds no place, Placement.spread parts the cells in its
    way, or the cell from the cells right of it where only its own pins
    stand in the way. Returns the placement, the pins, the trunks, the risers and the
    track heights.
    """
    placement = place(params, kit, netlist, nets)
    rows = len(placement.rows)
    reaches, first = {}, []
    while True:
        rows_of = {name: row for name, (row, _) in placement.where().items()}
        pins = access(placement, nets, reaches)
        by_instance = {}
        for pin in pins:
            by_instance.setdefault(pin.instance, []).append(pin)
        columns = []
        for name, members in by_instance.items():
            for pin in members:
                if pin.centres.is_empty():
                    raise ParameterError(f"{params.name}: no Via1 fits on pin {pin.pin} of instance {name} "
                                         f"({pin.cell})")
            try:
                columns += cell_columns(members)
            except AccessError as error:
                pin = error.column.pins[0]
                raise ParameterError(f"{params.name}: pin {pin.pin} of instance {name} ({pin.cell}) finds no "
                                     f"Metal2 column apart from the other pins of its cell") from None

        squeezed = sorted({net for (net, _), members in by_row(pins, rows_of).items()
                           if (lambda floor, ceiling: ceiling - floor < PITCH)(*trunk_range(net, members, rows))})
        if squeezed:
            banded = [net for net in squeezed if any(pin.reach is not None for pin in pins if pin.net == net)]
            if not banded:
                floor, ceiling = _bounds(squeezed[0], pins)
                raise ParameterError(f"{params.name}: net {squeezed[0]} has pins whose shared columns leave no "
                                     f"track between {_um(floor)} and {_um(ceiling)} um")
            reaches.update({(net, row): None for net in banded for row in range(rows)})
            continue

        try:
            pins = assign_columns(columns)
        except AccessError as error:
            if placement.inserted >= params.spread_limit:
                raise ParameterError(f"{params.name}: pin {error.column.name} ({error.column.pins[0].cell}) finds "
                                     f"no Metal2 column after spreading the rows by {params.spread_limit} fill "
                                     f"sites; raise spread_limit") from None
            lost = error.column.pins[0].instance
            crowd = {pin.instance for pin in error.blockers} | {lost}
            placement.spread(lost, crowd)
            continue

        # a pin sharing its column with no pin of another row leaves its band
        for pin in pins:
            if pin.reach is not None and not any(not overlap(other.reach, pin.reach) and abs(other.x - pin.x) < PITCH
                                                for other in pins):
                pin.reach = None

        left_edge, right_edge = placement.edges(params)
        try:
            routes, risers = trunks(nets, pins, rows, rows_of, reaches, placement.width, left_edge, right_edge)
        except RiserError as error:
            raise ParameterError(f"{params.name}: net {error} finds no Metal4 column for its riser") from None
        try:
            return placement, pins, routes, risers, assign_tracks(routes, placement.height, risers, first)
        except TrackError as error:
            if error.net not in first:
                first.append(error.net)
                continue
            key = error.net, error.row
            if reaches.get(key, (error.row, error.row)) is None:
                raise ParameterError(f"{params.name}: net {error.net} finds no Metal3 track") from None
            reaches[key] = widened(reaches.get(key, (error.row, error.row)), rows)


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def _box(cell, layer, x0, y0, x1, y1):
    return routing.box(cell, layer, _um(x0), _um(y0), _um(x1), _um(y1))


def _draw_pin(cell, pin, track, limits):
    """Via1 on the pin, Via2 on the track and the Metal2 vertical between, kept inside LIMITS of a band."""
    half = VIA // 2
    _box(cell, "Via1", pin.x - half, pin.y - half, pin.x + half, pin.y + half)
    _box(cell, "Via2", pin.x - half, track - half, pin.x + half, track + half)
    if pin.pad:
        _box(cell, "Metal1", pin.x - half - SIDE, pin.y - half - END, pin.x + half + SIDE, pin.y + half + END)

    # vertical, stretched to the minimum area inside its band, away from a pin sharing its column
    low, high = min(pin.y, track) - half - END, max(pin.y, track) + half + END
    short = _ceil(max(0, MIN_LENGTH - (high - low)))
    bottom, top = (-math.inf, math.inf) if limits is None else (limits[0] - half - END, limits[1] + half + END)
    up = {"down": 0, "up": short}.get(pin.direction, min(short, top - high))
    down = short - up if pin.direction != "up" else 0
    if high + up > top or low - down < bottom:
        raise ParameterError(f"the Metal2 vertical of pin {pin.name} ({pin.cell}) finds no room for its minimum "
                             f"area inside the band of its row")
    _box(cell, "Metal2", pin.x - WIRE // 2, low - down, pin.x + WIRE // 2, high + up)


def _draw_riser(cell, riser, rows):
    """Via3 on each trunk of the riser's net and the Metal4 vertical between the lowest and the highest,
    stretched to the minimum area inside the bands of its rows."""
    half = VIA // 2
    heights = [trunk.y for trunk in riser.trunks]
    for y in heights:
        _box(cell, "Via3", riser.x - half, y - half, riser.x + half, y + half)
    low, high = min(heights) - half - END, max(heights) + half + END
    short = _ceil(max(0, MIN_LENGTH - (high - low)))
    bottom, top = band(riser.rows, rows)
    up = min(short, top + half + END - high)
    if low - (short - up) < bottom - half - END:
        raise ParameterError(f"the riser of net {riser.net.name} finds no room for its minimum area")
    _box(cell, "Metal4", riser.x - WIRE // 2, low - (short - up), riser.x + WIRE // 2, high + up)


def _draw_power(cell, placement, ring_left, ring_right):
    """Rails: vss out to the ring on both sides, vddd to a Metal2 strap on the left."""
    rails = range(len(placement.rows) + 1)
    vss = [index * ROW for index in rails if index % 2 == 0]
    vddd = [index * ROW for index in rails if index % 2 == 1]
    strap_right = -STRAP_GAP
    strap_left = strap_right - STRAP_WIDTH
    for y in vss:
        _box(cell, "Metal1", ring_left, y - RAIL, 0, y + RAIL)
        _box(cell, "Metal1", placement.width, y - RAIL, ring_right, y + RAIL)
    for y in vddd:
        _box(cell, "Metal1", strap_left, y - RAIL, 0, y + RAIL)
        routing.cut_array(cell, "Via1", _um(strap_left), _um(y - RAIL), _um(strap_right), _um(y + RAIL))
    _box(cell, "Metal2", strap_left, min(vddd) - RAIL, strap_right, max(vddd) + RAIL)
    label_right = strap_left + SITE
    routing.pin(cell, "Metal1", "vddd", _um(strap_left), _um(vddd[0] - RAIL), _um(label_right), _um(vddd[0] + RAIL))
    routing.pin(cell, "Metal1", "vss", _um(strap_left), _um(vss[0] - RAIL), _um(label_right), _um(vss[0] + RAIL))


def generate(params):
    params.check()
    kit = Kit(params.kit)
    netlist, nets = read_netlist(params, kit)
    placement, pins, routes, risers, heights = route(params, kit, netlist, nets)
    rows = len(placement.rows)

    # frame: strap zone left of the rows, ring around all
    margin, ring_width = _nm(params.ring_margin), _nm(params.ring_width)
    inner_left = -STRAP_ZONE - margin
    inner_right = placement.width + margin

    cell = gdstk.Cell(params.name)
    for row, slot in placement.slots():
        origin = (_um(slot.x), _um((row + row % 2) * ROW))
        cell.add(gdstk.Reference(slot.cell.drawing, origin, x_reflection=bool(row % 2)))
    for trunk in routes:
        for pin in trunk.pins:
            _draw_pin(cell, pin, trunk.y, band(pin.reach, rows) if pin.reach is not None else None)
        _box(cell, "Metal3", trunk.low, trunk.y - WIRE // 2, trunk.high, trunk.y + WIRE // 2)
    for riser in risers:
        _draw_riser(cell, riser, rows)

    # ring around the rows, the strap and the tracks
    cells_box = cell.bounding_box()
    inner_bottom = min(_nm(cells_box[0][1]), heights[0] - WIRE) - margin
    inner_top = max(_nm(cells_box[1][1]), heights[-1] + WIRE) + margin
    ring = guard_ring.GuardRingParams(f"{params.name}_ptap", _um(inner_right - inner_left),
                                      _um(inner_top - inner_bottom), width=params.ring_width)
    guard_ring.draw(cell, ring, _um(inner_left), _um(inner_bottom))
    _draw_power(cell, placement, inner_left - ring_width // 2, inner_right + ring_width // 2)

    # ports on Metal3 at the ring's outer edge
    for trunk in routes:
        if trunk.port:
            edge = trunk.low if trunk.port == "input" else trunk.high - ring_width
            routing.pin(cell, "Metal3", trunk.net.name, _um(edge), _um(trunk.y - WIRE // 2),
                        _um(edge + ring_width), _um(trunk.y + WIRE // 2))

    spice = clock_generator.spice(params.netlist, kit.spice)
    spice = re.sub(rf"^(\.subckt|\.ends) {re.escape(netlist.module)}\b", rf"\1 {params.name}", spice, count=2,
                   flags=re.MULTILINE)
    (left, bottom), (right, top) = cell.bounding_box()
    width, height = right - left, top - bottom
    facts = {
        "area_um2": width * height,
        "width_um": width,
        "height_um": height,
        "rows": len(placement.rows),
        "instances": len(netlist.instances),
        "fills": placement.fill_count,
        "spreads": placement.inserted,
        "tracks": len(heights),
        "risers": len(risers),
        "wirelength_um": {"netlist_order": _um(placement.start_length), "placed": _um(placement.length)},
        "placement": [[slot.instance.name, slot.cell.name, _um(slot.x), row]
                      for row, slot in placement.slots() if slot.instance is not None],
        "rings": [guard_ring.expected(ring, _um(inner_left), _um(inner_bottom))],
    }
    return Primitive(params.name, cell, spice, [*netlist.ports, "vddd", "vss"], params, facts)
