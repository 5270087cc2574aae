# ------------------------------------------------------------------------------
# clock_layout.py    rows of kit cells and wiring of the clock generator
# ------------------------------------------------------------------------------

import bisect
import math
import re
from dataclasses import dataclass
from pathlib import Path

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
MIN_LENGTH = 720           # Metal2 and Metal3 minimum area 0.144 um2 at the wire width
PAIR_GAP = VIA + 2 * END + SPACE   # via centres of two pins sharing a column
BAND_EDGE = SPACE // 2 + VIA // 2 + END   # via centre to the edge of its row's band

BUDGET = 4000              # steps of the column search before a row is spread
BRANCHES = 3               # pins tried at each step of the column search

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
    snake         odd rows run from right to left, so that the netlist's order turns at the row ends
    spread_limit  times the router may push a cell one site to the right for pin access
    ring_margin   um, ring opening to the cells and wires inside
    ring_width    um, ptap ring width
    """

    name: str = "clock_generator"
    netlist: str = clock_generator.NETLIST
    kit: str = pdk.KIT
    rows: int = 2
    snake: bool = False
    spread_limit: int = 200
    ring_margin: float = 1.0
    ring_width: float = 1.0

    def check(self):
        if self.kit != pdk.KIT:
            raise ParameterError(f"{self.name}: kit {self.kit!r} is not supported; the clock generator is drawn "
                                 f"from {pdk.KIT} cells")
        if not isinstance(self.rows, int) or isinstance(self.rows, bool) or self.rows < 1:
            raise ParameterError(f"{self.name}: rows = {self.rows!r} must be a whole number of at least 1")
        if not isinstance(self.spread_limit, int) or self.spread_limit < 0:
            raise ParameterError(f"{self.name}: spread_limit = {self.spread_limit!r} must be a whole number "
                                 f"of at least 0")
        for label, value in (("ring_margin", self.ring_margin), ("ring_width", self.ring_width)):
            if not pdk.on_grid(value):
                raise ParameterError(f"{self.name}: {label} = {value} um is off the {pdk.GRID} um grid")
        if not isinstance(self.snake, bool):
            raise ParameterError(f"{self.name}: snake = {self.snake!r} must be True or False")
        if self.ring_margin < RING_MARGIN:
            raise ParameterError(f"{self.name}: ring_margin = {self.ring_margin} um is below {RING_MARGIN} um")
        if self.ring_width < pdk.TAP_MIN_WIDTH:
            raise ParameterError(f"{self.name}: ring_width = {self.ring_width} um is below the tap minimum "
                                 f"{pdk.TAP_MIN_WIDTH} um")
        return self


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


class Placement:
    """Rows of abutted cells in the netlist's order; even rows upright from y = row * ROW, odd rows mirrored
    to share the rails. With SNAKE the odd rows run from right to left."""

    def __init__(self, kit, netlist, rows, snake=False):
        self.kit = kit
        instances = list(netlist.instances)
        widths = [kit.cell(instance.cell).width for instance in instances]
        self.rows = []
        for index, (start, end) in enumerate(balanced_rows(widths, rows)):
            run = [Slot(kit.cell(instance.cell), instance) for instance in instances[start:end]]
            self.rows.append(run[::-1] if snake and index % 2 else run)
        self.inserted = 0
        self.arrange()

    def arrange(self):
        for run in self.rows:
            while run and run[-1].instance is None:
                run.pop()
        width = max(sum(slot.cell.width for slot in run) for run in self.rows)
        for run in self.rows:
            run += fill_run(self.kit, width - sum(slot.cell.width for slot in run))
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
    lane: int = None        # row whose band holds the whole vertical, or None for a column of its own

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


def band(row, rows):
    """Via centre heights whose verticals stay inside the band of ROW, the outer rows' bands open outwards."""
    low = row * ROW + BAND_EDGE if row > 0 else -10 ** 9
    high = (row + 1) * ROW - BAND_EDGE if row < rows - 1 else 10 ** 9
    return low, high


def access(placement, nets, bands):
    """Every pin of the netlist with its placed Metal1 and the via centres that reach it.

    A pin in the row of its net's band (BANDS) whose via fits in that band
    keeps its vertical there, and so shares its column with pins of the
    other rows.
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
            lane = None
            if bands.get(net.name) == row:
                low, high = band(row, len(placement.rows))
                inside = centres & kdb.Region(kdb.Box(-10 ** 9, low, 10 ** 9, high))
                if not inside.is_empty():
                    centres, lane = inside, row
            pins.append(Pin(name, slot.cell.name, pin, net.name, metal, centres, pad, lane=lane))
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
        self.lane = pins[0].lane if len(pins) == 1 else None

    def begins(self, starts):
        """Where the column may go, after the columns that it must keep PITCH from."""
        return max(starts.values()) if self.lane is None else starts[self.lane]

    def moves(self, starts, x):
        """STARTS once the column is at X."""
        after = x + self.width + PITCH
        if self.lane is None:
            return {lane: after for lane in starts}
        return {**starts, self.lane: after}

    def clashes(self, pin):
        return self.lane is None or pin.lane is None or pin.lane == self.lane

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

    lanes = {column.lane for column in columns} | {None}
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
            pin.lane = pin.partner.lane = None
            columns.append(Column([pin, pin.partner]))
    return columns


# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

@dataclass
class Trunk:
    net: Net
    pins: list
    low: int                # x span of the Metal3 wire
    high: int
    floor: int = -math.inf  # y range its track may take
    ceiling: int = math.inf
    y: int = None


class TrackError(Exception):
    def __init__(self, net):
        super().__init__(net)
        self.net = net


def trunk_range(net, pins, rows):
    """Track heights that NET may take: between its pins sharing a column, and inside its band if it has one."""
    floor, ceiling = _bounds(net, pins)
    lanes = {pin.lane for pin in pins if pin.net == net and pin.lane is not None}
    for lane in lanes:
        low, high = band(lane, rows)
        floor, ceiling = max(floor, low), min(ceiling, high)
    return floor, ceiling


def trunks(nets, pins, rows, left_edge, right_edge):
    by_net = {}
    for pin in pins:
        by_net.setdefault(pin.net, []).append(pin)
    found = []
    half = VIA // 2 + END
    for net in nets.values():
        members = by_net[net.name]
        low = min(pin.x for pin in members) - half
        high = max(pin.x for pin in members) + half
        if net.port == "input":
            low = left_edge
        elif net.port == "output":
            high = right_edge
        if high - low < MIN_LENGTH:
            grow = _ceil((MIN_LENGTH - (high - low)) // 2 + 1)
            low, high = low - grow, high + grow
        found.append(Trunk(net, members, low, high, *trunk_range(net.name, members, rows)))
    return sorted(found, key=lambda trunk: (trunk.low, trunk.net.name))


def assign_tracks(trunks, top):
    """Left-edge assignment of Metal3 tracks, PITCH apart, over the rows first and then above or below them.

    Each trunk takes the free track within its range that keeps its
    verticals shortest. Returns the heights of the tracks in use; raises
    TrackError with the net of a trunk that finds no track.
    """
    tracks = {index: [] for index in range((top - 2 * WIRE) // PITCH + 1)}

    def height(index):
        return WIRE + index * PITCH

    for trunk in trunks:
        def free(index):
            if not trunk.floor <= height(index) <= trunk.ceiling:
                return False
            return all(trunk.high + SPACE <= low or high + SPACE <= trunk.low for low, high in tracks.get(index, []))

        def cost(index):
            return sum(abs(height(index) - pin.y) for pin in trunk.pins), index

        choices = [index for index in tracks if free(index)]
        if not choices:
            choices = [index for index in (max(tracks) + 1, min(tracks) - 1) if free(index)]
        if not choices:
            raise TrackError(trunk.net.name)
        index = min(choices, key=cost)
        tracks.setdefault(index, []).append((trunk.low, trunk.high))
        trunk.y = height(index)
    return sorted(height(index) for index, used in tracks.items() if used)


def choose_bands(nets, where, free):
    """The row that holds most pins of each net, the lowest on a tie, for the nets not in FREE."""
    bands = {}
    for net in nets.values():
        if net.name not in free:
            rows = [where[name][0] for name, _ in net.pins]
            bands[net.name] = max(sorted(set(rows)), key=rows.count)
    return bands


def route(params, kit, netlist, nets):
    """Placement, pin columns and tracks.

    Each net first keeps its trunk in the band of the row that holds most of
    its pins, and loses the band where the band leaves no track. Where a
    column finds no place, Placement.spread parts the cells in its way.
    Returns the placement, the pins, the trunks and the track heights.
    """
    placement = Placement(kit, netlist, params.rows, params.snake)
    rows = len(placement.rows)
    free = set()
    while True:
        pins = access(placement, nets, choose_bands(nets, placement.where(), free))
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

        squeezed = [net for net in nets if (lambda floor, ceiling: ceiling - floor < PITCH)(
            *trunk_range(net, pins, rows))]
        if squeezed:
            banded = [net for net in squeezed if any(pin.lane is not None for pin in pins if pin.net == net)]
            if not banded:
                floor, ceiling = _bounds(squeezed[0], pins)
                raise ParameterError(f"{params.name}: net {squeezed[0]} has pins whose shared columns leave no "
                                     f"track between {_um(floor)} and {_um(ceiling)} um")
            free.update(banded)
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
            if crowd == {lost}:
                raise ParameterError(f"{params.name}: pin {error.column.name} ({error.column.pins[0].cell}) finds "
                                     f"no Metal2 column apart from the other pins of its cell") from None
            placement.spread(lost, crowd)
            continue

        # a pin sharing its column with no pin of another row leaves its band
        for pin in pins:
            if pin.lane is not None and not any(other.lane not in (None, pin.lane) and abs(other.x - pin.x) < PITCH
                                                for other in pins):
                pin.lane = None

        left_edge, right_edge = placement.edges(params)
        routes = trunks(nets, pins, rows, left_edge, right_edge)
        try:
            return placement, pins, routes, assign_tracks(routes, placement.height)
        except TrackError as error:
            if not any(pin.lane is not None for pin in pins if pin.net == error.net):
                raise ParameterError(f"{params.name}: net {error.net} finds no Metal3 track") from None
            free.add(error.net)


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

    # vertical, stretched to the minimum area away from a pin sharing its column and inside its band
    low, high = min(pin.y, track) - half - END, max(pin.y, track) + half + END
    short = _ceil(max(0, MIN_LENGTH - (high - low)))
    if limits is not None:
        room = limits[1] + half + END - high
        high += min(short, room)
        low -= short - min(short, room)
    elif pin.direction == "down":
        low -= short
    else:
        high += short
    _box(cell, "Metal2", pin.x - WIRE // 2, low, pin.x + WIRE // 2, high)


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
    placement, pins, routes, heights = route(params, kit, netlist, nets)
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
            _draw_pin(cell, pin, trunk.y, band(pin.lane, rows) if pin.lane is not None else None)
        _box(cell, "Metal3", trunk.low, trunk.y - WIRE // 2, trunk.high, trunk.y + WIRE // 2)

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
        if trunk.net.port:
            edge = trunk.low if trunk.net.port == "input" else trunk.high - ring_width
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
        "placement": [[slot.instance.name, slot.cell.name, _um(slot.x), row]
                      for row, slot in placement.slots() if slot.instance is not None],
        "rings": [guard_ring.expected(ring, _um(inner_left), _um(inner_bottom))],
    }
    return Primitive(params.name, cell, spice, [*netlist.ports, "vddd", "vss"], params, facts)
