# ------------------------------------------------------------------------------
# clock_layout.py    rows of kit cells and wiring of the clock generator
# ------------------------------------------------------------------------------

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

BUDGET = 4000              # steps of the column search before a row is spread
BRANCHES = 3               # pins tried at each step of the column search

# The cells' outline holds their n-wells, so the ring's substrate tie keeps
# the 0.24 um of NW.f from them at any margin; the least margin also keeps the
# Metal1 space between the ring and the vddd rail ends.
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

    def spread(self, crowd):
        """Move the rightmost cell of CROWD one site away from the others, and keep every cell right of it in step.

        A fill site goes left of that cell, and in every other row right of the
        last cell of CROWD there, or at its first cell boundary right of that
        cell where the row holds none of CROWD.
        """
        where = self.where()
        row, moved = max((where[name] for name in crowd), key=lambda place: (place[1].x, place[0]))
        for index, run in enumerate(self.rows):
            if index == row:
                place = run.index(moved)
            else:
                members = [position for position, slot in enumerate(run)
                           if slot.instance is not None and slot.instance.name in crowd]
                place = members[-1] + 1 if members else next(
                    (position for position, slot in enumerate(run) if slot.x > moved.x), len(run))
            run.insert(place, Slot(self.kit.cell("sg13g2_fill_1")))
        self.inserted += 1
        self.arrange()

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


def access(placement, nets):
    """Every pin of the netlist with its placed Metal1 and the via centres that reach it."""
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
            pins.append(Pin(name, slot.cell.name, pin, net.name, metal, centres, pad))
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
    """A Metal2 column for every pin, PITCH from every other.

    Sweeps from the left. At each step one of the columns that fit within a
    pitch of the leftmost free place takes its place, the one whose last place
    comes first tried first, and the search goes back on a column left behind.
    With PAIRING a pin left behind may instead share the column of a pin of
    its own cell, the two going opposite ways. Raises AccessError with the
    column left behind furthest right and the pins in its way.
    """
    pending = sorted(columns, key=lambda column: (column.deadline, column.name))
    placed = []
    worst = []
    nodes = 0

    def pins():
        return [pin for column in placed for pin in column.pins]

    def crowd(lost):
        """Placed pins within a pitch of any place of any pin of the cell of LOST."""
        instance = lost.pins[0].instance
        spans = [span for column in columns if column.pins[0].instance == instance for span in column.spans]
        low, high = min(low for low, _ in spans), max(high for _, high in spans)
        return [pin for pin in pins() if low - PITCH < pin.x < high + PITCH]

    def take(column, x):
        column.place(x)
        pending.remove(column)
        placed.append(column)

    def give_back(column):
        column.clear()
        placed.remove(column)
        pending.append(column)
        pending.sort(key=lambda column: (column.deadline, column.name))

    def pair(column, start):
        pin = column.pins[0]
        for partner in sorted((other for other in pins() if other.instance == pin.instance
                               and other.partner is None and other.net != pin.net),
                              key=lambda other: (abs(other.x - column.deadline), other.name)):
            kept = partner.y, partner.direction
            if _pair(pin, partner, pins(), start - PITCH):
                pending.remove(column)
                placed.append(column)
                if search(start):
                    return True
                placed.remove(column)
                pending.append(column)
                pin.x = pin.y = pin.direction = pin.partner = partner.partner = None
                partner.y, partner.direction = kept
        return False

    def search(start):
        nonlocal nodes
        nodes += 1
        if nodes > budget:
            raise Exhausted
        if not pending:
            return True
        options = [(column.next_x(start), column) for column in pending]
        lost = [column for x, column in options if x is None]
        if lost:
            column = lost[0]
            if pairing and len(column.pins) == 1 and pair(column, start):
                return True
            if not worst or start > worst[0]:
                worst[:] = [start, column, crowd(column)]
            return False
        leftmost = min(x for x, _ in options)
        choices = sorted((column.deadline, x, column.name, column) for x, column in options if x < leftmost + PITCH)
        for _, x, _, column in choices[:BRANCHES]:
            take(column, x)
            if search(x + column.width + PITCH):
                return True
            give_back(column)
        return False

    try:
        found = search(-math.inf)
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


def place_and_access(params, kit, netlist, nets):
    """Placement and pin columns.

    Where a column finds no place, a fill site goes left of the cell that
    holds it or a pin in its way, taking the cell in the highest row and then
    the rightmost, so that two rows never move in step.
    """
    placement = Placement(kit, netlist, params.rows, params.snake)
    while True:
        pins = access(placement, nets)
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
        for net in nets:
            floor, ceiling = _bounds(net, pins)
            if ceiling - floor < PITCH:
                raise ParameterError(f"{params.name}: net {net} has pins whose shared columns leave no track "
                                     f"between {_um(floor)} and {_um(ceiling)} um")
        try:
            return placement, assign_columns(columns)
        except AccessError as error:
            if placement.inserted >= params.spread_limit:
                raise ParameterError(f"{params.name}: pin {error.column.name} ({error.column.pins[0].cell}) finds "
                                     f"no Metal2 column after spreading the rows by {params.spread_limit} fill "
                                     f"sites; raise spread_limit") from None
            placement.spread({pin.instance for pin in error.column.pins + error.blockers})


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


def trunks(nets, pins, left_edge, right_edge):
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
        found.append(Trunk(net, members, low, high, *_bounds(net.name, members)))
    return sorted(found, key=lambda trunk: (trunk.low, trunk.net.name))


def assign_tracks(trunks, top):
    """Left-edge assignment of Metal3 tracks, PITCH apart, over the rows first and then above or below them.

    Each trunk takes the free track within its range that keeps its
    verticals shortest. Returns the heights of the tracks in use.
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
            raise ParameterError(f"net {trunk.net.name} finds no Metal3 track between {_um(trunk.floor)} and "
                                 f"{_um(trunk.ceiling)} um")
        index = min(choices, key=cost)
        tracks.setdefault(index, []).append((trunk.low, trunk.high))
        trunk.y = height(index)
    return sorted(height(index) for index, used in tracks.items() if used)


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def _box(cell, layer, x0, y0, x1, y1):
    return routing.box(cell, layer, _um(x0), _um(y0), _um(x1), _um(y1))


def _draw_pin(cell, pin, track):
    half = VIA // 2
    _box(cell, "Via1", pin.x - half, pin.y - half, pin.x + half, pin.y + half)
    _box(cell, "Via2", pin.x - half, track - half, pin.x + half, track + half)
    if pin.pad:
        _box(cell, "Metal1", pin.x - half - SIDE, pin.y - half - END, pin.x + half + SIDE, pin.y + half + END)

    # vertical, stretched past the track to the minimum area
    low, high = min(pin.y, track) - half - END, max(pin.y, track) + half + END
    short = MIN_LENGTH - (high - low)
    if short > 0:
        if track > pin.y or (track == pin.y and pin.direction != "down"):
            high += _ceil(short)
        else:
            low -= _ceil(short)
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
    placement, pins = place_and_access(params, kit, netlist, nets)

    # frame: strap zone left of the rows, ring around all
    margin, ring_width = _nm(params.ring_margin), _nm(params.ring_width)
    inner_left = -STRAP_ZONE - margin
    inner_right = placement.width + margin
    left_edge, right_edge = inner_left - ring_width, inner_right + ring_width
    routes = trunks(nets, pins, left_edge, right_edge)
    heights = assign_tracks(routes, placement.height)

    cell = gdstk.Cell(params.name)
    for row, slot in placement.slots():
        origin = (_um(slot.x), _um((row + row % 2) * ROW))
        cell.add(gdstk.Reference(slot.cell.drawing, origin, x_reflection=bool(row % 2)))
    for trunk in routes:
        for pin in trunk.pins:
            _draw_pin(cell, pin, trunk.y)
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
