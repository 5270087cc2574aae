# ------------------------------------------------------------------------------
# gm_stage.py    gm/Id sizing of the folded-cascode gm-stage
# ------------------------------------------------------------------------------

import math
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

from .. import pdk, spice
from ..primitives import differential_pair
from . import gmid

PAIR_CORNER = "ff_m40"          # where the pair's gm/Id limit applies
FINGER_MIN = 1.0                # um, mirror and signal devices
FINGER_MAX = 10.0
DIODE_MIN = 1.0                 # um, narrower devices leave the tables behind
DIODE_MAX = 5.0
PAIR_STEP = 4                   # pair fingers per side come in ABBA groups of four
PAIR_FINGER_MIN = differential_pair.MIN_WIDTH
PAIR_ROLES = ("pair", "cmfb_pair")  # drawn as differential pair primitives

# The pair primitive centres its three Metal2 straps on the grid one by one, and a finger
# width of an odd number of grid steps can leave 0.205 um between two straps (M2.b), so
# pair fingers are rounded to two grid steps.
PAIR_GRID = 2 * pdk.GRID
SEARCH = 120                    # bias diode widths tried per length when centring a node
DIODE_LEGS = 3                  # most mirror legs feeding one bias diode
LEG_TOLL = 0.005                # V of margin a further leg must buy

TOPOLOGY = {
    "gm_stage": "PMOS-input fully differential folded cascode. The pair's n-well is tied to its common source. "
                "The tail is a single PMOS device without a cascode.",
    "cmfb": "Two NMOS differential pairs compare voutp and voutn with vcm. The currents of their vcm-side "
            "devices meet in a PMOS diode (MD2) whose mirrors (M7a, M7b) carry part of each PMOS source "
            "current, so a rising output common mode takes current from both outputs. The output-side currents "
            "meet in a matching PMOS diode (MD1). The pairs sense the outputs at their gates and do not load them.",
    "boost": "Each NMOS cascode is regulated by a PMOS-input five-transistor amplifier that holds its fold node "
             "at the fold voltage of the bias replica (xn). The NMOS devices of this kit reach a gm/gds of only "
             "about 20 at the fold node's drain voltage, too little for the output resistance target with a "
             "plain cascode.",
    "bias": "The bench sinks ibias from the diode MB1, which sets the tail, the boost tails and the PMOS legs. "
            "Every reference and leg that feeds a mirror has a cascode (MB1c, MB2c, MB3c, MB6c, MB7c, MB8c, "
            "MB9c, MB10c) so that it sees the drain voltage of its mirror. MB7c is a CMFB pair device with its "
            "gate on vcm, so the CMFB tail reference MB7 sits at the tails' drain voltage as vcm moves. MB5 and "
            "MB11 set the cascode gates.",
}


class SizingError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Targets and choices
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Targets:
    gm_low: float = 0.5e-3          # S, differential, at every corner
    gm_high: float = 0.7e-3
    current_max: float = 330e-6     # A, gm-stage, CMFB and bias from vdda
    rout_min: float = 500e3         # ohm, each output to ground
    swing: float = 0.15             # V, each output around vcm
    vcm: float = 0.60
    input_cm: float = 0.40
    vdd: float = 1.2
    ibias: float = 10e-6
    pair_gm_id_max: float = 11.0    # 1/V, at PAIR_CORNER
    amplitude: float = 0.08         # V, peak differential input
    margin: float = 0.04            # V above vdsat aimed for when placing the cascode nodes
    branch_ratio: float = 1.4       # output branch current over the peak signal current of one side
    cm_error_max: float = 0.01      # V, static output common-mode error of the stage check

    def check(self):
        for name, value in asdict(self).items():
            if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise SizingError(f"target {name} is missing or not a number")
            if value < 0 or (value == 0 and name != "margin"):
                raise SizingError(f"target {name} = {value} must be above zero")
        if self.gm_low >= self.gm_high:
            raise SizingError(f"Gm range {self.gm_low} to {self.gm_high} S is empty")
        if not self.swing < self.vcm < self.vdd - self.swing:
            raise SizingError(f"vcm {self.vcm} V with a swing of {self.swing} V does not fit the supply")
        if not self.input_cm < self.vdd:
            raise SizingError(f"input common mode {self.input_cm} V lies outside the supply")
        return self


@dataclass(frozen=True)
class Family:
    """Devices that share a gate bias or a role: one kind, length and finger width."""
    kind: str
    length: float       # um
    gm_id: float        # 1/V, at the design corner
    corner: str
    finger: float       # A per finger


def default_families():
    # A family's finger current divides the current of each of its devices, so every
    # mirror ratio is a whole number of unit fingers; merge() widens them afterwards.
    # The CMFB pairs are drawn as differential pair primitives, which take fingers in
    # groups of four, so their 5 uA per side is split into 1.25 uA fingers. The CMFB
    # sources are shorter than the branch sources because their gates load the CMFB
    # diode, whose pole sets the loop's phase margin.
    return {
        "tail":        Family("pmos", 1.0, 13.0, "ss_m40", 5e-6),
        "sink":        Family("nmos", 1.0, 9.5, "ss_125", 5e-6),
        "ncascode":    Family("nmos", 0.5, 15.0, "ss_125", 5e-6),
        "source":      Family("pmos", 1.0, 11.0, "tt_27", 5e-6),
        "source_cmfb": Family("pmos", 0.5, 11.0, "tt_27", 10e-6),
        "pcascode":    Family("pmos", 0.25, 15.0, "ss_125", 5e-6),
        "cmfb_pair":   Family("nmos", 1.0, 20.0, "tt_27", 1.25e-6),
        "cmfb_tail":   Family("nmos", 1.0, 16.0, "ss_m40", 5e-6),
        "boost_pair":  Family("pmos", 0.5, 8.0, "tt_27", 5e-6),
        "boost_load":  Family("nmos", 1.0, 12.0, "tt_27", 5e-6),
    }


HELD_REASON = "kept in their unit fingers by the sizing choices"


@dataclass(frozen=True)
class Choices:
    # At 0.25 um the pair's gm/Id at one current density spreads 1.33 times from
    # ss_125 to ff_m40, against 1.37 times at 0.5 um, which leaves room for the
    # Gm range at every corner.
    pair_length: float = 0.25
    pair_current: float = 65e-6     # A per side
    pair_gm_id: float = 10.6        # 1/V at PAIR_CORNER
    branch_current: float = 40e-6   # A per side through the cascodes
    cmfb_current: float = 10e-6     # A, tail of each CMFB pair
    cmfb_ratio: int = 3             # M7 current over the CMFB diode current
    boost_current: float = 10e-6    # A, tail of each boost amplifier
    families: dict = field(default_factory=default_families)
    held: tuple = ()                # devices outside any mirror kept in their unit fingers


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    role: str
    kind: str
    length: float           # um
    finger_width: float     # um
    fingers: int
    current: float          # A, nominal
    nets: tuple             # drain, gate, source, bulk
    family: str = None      # sizing family, None for the bias diodes

    @property
    def width(self):
        return round(self.finger_width * self.fingers, 6)

    @property
    def density(self):
        return self.current / self.width

    @property
    def model(self):
        return gmid.DEVICES[self.kind]

    def point(self, tables, corner):
        return tables[(self.kind, corner)].at(self.length, "id_w", self.density)

    def spice(self):
        drain, gate, source, bulk = self.nets
        return (f"X{self.name} {drain} {gate} {source} {bulk} {self.model} "
                f"w={self.width:.6g}u l={self.length:.6g}u ng={self.fingers}")

    def record(self):
        return {"name": self.name, "role": self.role, "model": self.model, "w_um": self.width,
                "l_um": self.length, "fingers": self.fingers, "finger_um": self.finger_width,
                "current_ua": round(self.current * 1e6, 4), "family": self.family,
                "nets": dict(zip(("d", "g", "s", "b"), self.nets))}


def _snap(value, grid=pdk.GRID):
    return round(round(value / grid) * grid, 6)


def family_width(tables, family, grid=pdk.GRID):
    if family.kind not in gmid.DEVICES:
        raise SizingError(f"kind {family.kind!r} is not a device of the tables")
    if not family.finger > 0:
        raise SizingError(f"finger current {family.finger} must be above zero")
    density = tables[(family.kind, family.corner)].at(family.length, "gm_id", family.gm_id)["id_w"]
    width = _snap(family.finger / density, grid)
    if not FINGER_MIN <= width <= FINGER_MAX:
        raise SizingError(f"{family.kind} L = {family.length} um at gm/Id {family.gm_id} ({family.corner}) "
                          f"needs {width} um fingers for {family.finger * 1e6:.3g} uA; "
                          f"fingers must lie within {FINGER_MIN} to {FINGER_MAX} um")
    return width


def _fingers(current, finger, name):
    count = current / finger
    if count < 1 - 1e-9 or abs(count - round(count)) > 1e-6:
        raise SizingError(f"{name}: {current * 1e6:.4g} uA is not a whole number of "
                          f"{finger * 1e6:.4g} uA fingers")
    return int(round(count))


def pair_size(tables, choices, targets):
    """Finger width and fingers per side that put the pair at its gm/Id at PAIR_CORNER."""
    check_pair(choices.pair_gm_id, targets)
    density = tables[("pmos", PAIR_CORNER)].at(choices.pair_length, "gm_id", choices.pair_gm_id)["id_w"]
    width = choices.pair_current / density
    fingers = PAIR_STEP * math.ceil(width / (PAIR_STEP * FINGER_MAX))
    finger = _snap(width / fingers, PAIR_GRID)
    if finger < FINGER_MIN:
        raise SizingError(f"the pair needs {width:.3g} um per side, less than {PAIR_STEP} fingers of "
                          f"{FINGER_MIN} um")
    return finger, fingers


def size(tables, targets=Targets(), choices=Choices()):
    """Every device of the gm-stage, CMFB, boost amplifiers and bias, from the tables."""
    targets.check()
    families = choices.families
    missing = set(default_families()) - set(families)
    if missing:
        raise SizingError(f"no family given for {', '.join(sorted(missing))}")
    for label, value in (("pair current", choices.pair_current), ("branch current", choices.branch_current),
                         ("CMFB current", choices.cmfb_current), ("boost current", choices.boost_current)):
        if value is None or not value > 0:
            raise SizingError(f"{label} {value} must be above zero")
    if not isinstance(choices.cmfb_ratio, int) or choices.cmfb_ratio < 1:
        raise SizingError(f"CMFB ratio {choices.cmfb_ratio} must be a whole number of at least one")
    steered = choices.cmfb_ratio * choices.cmfb_current
    if steered >= choices.branch_current:
        raise SizingError(f"the CMFB part of each source ({steered * 1e6:.3g} uA) must be smaller than the "
                          f"branch current ({choices.branch_current * 1e6:.3g} uA)")
    widths = {name: family_width(tables, family, PAIR_GRID if name in PAIR_ROLES else pdk.GRID)
              for name, family in families.items()}

    def member(name, role, current, nets, family=None):
        family = family or role
        spec = families[family]
        return Device(name, role, spec.kind, spec.length, widths[family],
                      _fingers(current, spec.finger, name), current, nets, family)

    pair_finger, pair_fingers = pair_size(tables, choices, targets)
    pair, branch, cmfb, boost = (choices.pair_current, choices.branch_current, choices.cmfb_current,
                                 choices.boost_current)
    leg_p, leg_n = families["tail"].finger, families["sink"].finger
    devices = [
        # signal path
        member("M0", "tail", 2 * pair, ("tail", "ibias", "vdda", "vdda")),
        Device("M1a", "pair", "pmos", choices.pair_length, pair_finger, pair_fingers, pair,
               ("fa", "vinp", "tail", "tail"), "pair"),
        Device("M1b", "pair", "pmos", choices.pair_length, pair_finger, pair_fingers, pair,
               ("fb", "vinn", "tail", "tail"), "pair"),
        member("M3a", "sink", pair + branch, ("fa", "vbn", "vss", "vss")),
        member("M3b", "sink", pair + branch, ("fb", "vbn", "vss", "vss")),
        member("M4a", "ncascode", branch, ("voutn", "ga", "fa", "vss")),
        member("M4b", "ncascode", branch, ("voutp", "gb", "fb", "vss")),
        member("M5a", "pcascode", branch, ("voutn", "vbpc", "pa", "vdda")),
        member("M5b", "pcascode", branch, ("voutp", "vbpc", "pb", "vdda")),
        member("M6a", "source", branch - steered, ("pa", "vbs", "vdda", "vdda")),
        member("M6b", "source", branch - steered, ("pb", "vbs", "vdda", "vdda")),
        member("M7a", "source_cmfb", steered, ("pa", "vcmfb", "vdda", "vdda")),
        member("M7b", "source_cmfb", steered, ("pb", "vcmfb", "vdda", "vdda")),

        # cascode regulation
        member("MA1a", "boost_pair", boost / 2, ("da", "xn", "sa", "sa")),
        member("MA2a", "boost_pair", boost / 2, ("ga", "fa", "sa", "sa")),
        member("MATa", "boost_tail", boost, ("sa", "ibias", "vdda", "vdda"), "tail"),
        member("MA3a", "boost_load", boost / 2, ("da", "da", "vss", "vss")),
        member("MA4a", "boost_load", boost / 2, ("ga", "da", "vss", "vss")),
        member("MA1b", "boost_pair", boost / 2, ("db", "xn", "sb", "sb")),
        member("MA2b", "boost_pair", boost / 2, ("gb", "fb", "sb", "sb")),
        member("MATb", "boost_tail", boost, ("sb", "ibias", "vdda", "vdda"), "tail"),
        member("MA3b", "boost_load", boost / 2, ("db", "db", "vss", "vss")),
        member("MA4b", "boost_load", boost / 2, ("gb", "db", "vss", "vss")),

        # common-mode feedback
        member("MC1a", "cmfb_pair", cmfb / 2, ("csense", "voutp", "ca", "vss")),
        member("MC2a", "cmfb_pair", cmfb / 2, ("vcmfb", "vcm", "ca", "vss")),
        member("MC1b", "cmfb_pair", cmfb / 2, ("csense", "voutn", "cb", "vss")),
        member("MC2b", "cmfb_pair", cmfb / 2, ("vcmfb", "vcm", "cb", "vss")),
        member("MCTa", "cmfb_tail", cmfb, ("ca", "vbt", "vss", "vss")),
        member("MCTb", "cmfb_tail", cmfb, ("cb", "vbt", "vss", "vss")),
        member("MD1", "cmfb_load", cmfb, ("y3", "csense", "vdda", "vdda"), "source_cmfb"),
        member("MD1c", "cmfb_load", cmfb, ("csense", "vbpc", "y3", "vdda"), "pcascode"),
        member("MD2", "cmfb_load", cmfb, ("y2", "vcmfb", "vdda", "vdda"), "source_cmfb"),
        member("MD2c", "cmfb_load", cmfb, ("vcmfb", "vbpc", "y2", "vdda"), "pcascode"),

        # bias from ibias; the references see the drain voltages of their mirrors
        member("MB1", "bias", targets.ibias, ("y1", "ibias", "vdda", "vdda"), "tail"),
        member("MB1c", "bias", targets.ibias, ("ibias", "vbpc", "y1", "vdda"), "pcascode"),
        member("MB2", "bias", leg_n, ("y4", "ibias", "vdda", "vdda"), "tail"),
        member("MB2c", "bias", leg_n, ("vbn", "vbpc", "y4", "vdda"), "pcascode"),
        member("MB3c", "bias", leg_n, ("vbn", "vbnc", "xn", "vss"), "ncascode"),
        member("MB3", "bias", leg_n, ("xn", "vbn", "vss", "vss"), "sink"),
        member("MB6", "bias", leg_p, ("y6", "ibias", "vdda", "vdda"), "tail"),
        member("MB6c", "bias", leg_p, ("vbt", "vbpc", "y6", "vdda"), "pcascode"),
        member("MB7c", "bias", leg_p, ("vbt", "vcm", "xt", "vss"), "cmfb_pair"),
        member("MB7", "bias", leg_p, ("xt", "vbt", "vss", "vss"), "cmfb_tail"),
        member("MB8c", "bias", leg_n, ("vbs", "vbnc", "x8", "vss"), "ncascode"),
        member("MB8", "bias", leg_n, ("x8", "vbn", "vss", "vss"), "sink"),
        member("MB9c", "bias", leg_n, ("vbs", "vbpc", "xp", "vdda"), "pcascode"),
        member("MB9", "bias", leg_n, ("xp", "vbs", "vdda", "vdda"), "source"),
    ]
    check_pairs(devices)
    stage = Stage(targets, choices, tables, devices)
    stage.place_diodes()
    check_current(stage.supply_current(), targets)
    return stage


def diode_legs(stage, vbnc_current, vbpc_current):
    """The mirror legs that feed the two cascode bias diodes."""
    families = stage.choices.families
    widths = {name: family_width(stage.tables, families[name]) for name in ("tail", "sink", "ncascode")}

    def leg(name, family, current, nets):
        spec = families[family]
        return Device(name, "bias", spec.kind, spec.length, widths[family], _fingers(current, spec.finger, name),
                      current, nets, family)

    return [leg("MB4", "tail", vbnc_current, ("vbnc", "ibias", "vdda", "vdda")),
            leg("MB10c", "ncascode", vbpc_current, ("vbpc", "vbnc", "x10", "vss")),
            leg("MB10", "sink", vbpc_current, ("x10", "vbn", "vss", "vss"))]


# ------------------------------------------------------------------------------
# Merged fingers
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Mirror:
    """Devices of one kind, length and family whose gates and sources share nets."""
    kind: str
    length: float           # um
    family: str
    gate: str
    source: str
    names: tuple
    counts: tuple           # unit fingers of each device
    unit: float             # um, the family's finger
    factor: int             # unit fingers drawn as one

    @property
    def finger_width(self):
        return _snap(self.unit * self.factor)

    def reason(self, finger_max=FINGER_MAX):
        """Why the ratio keeps its unit fingers, or None when they were merged."""
        if self.factor > 1:
            return None
        single = [name for name, count in zip(self.names, self.counts) if count == 1]
        if single:
            return f"{_listed(single)} {'has' if len(single) == 1 else 'have'} one finger"
        common = math.gcd(*self.counts)
        if common == 1:
            counts = ", ".join(f"{name} {count}" for name, count in zip(self.names, self.counts))
            return f"the finger counts ({counts}) have no common factor"
        least = next(factor for factor in range(2, common + 1) if common % factor == 0)
        return (f"{least} fingers of {self.unit:g} um make {_snap(least * self.unit):g} um, "
                f"wider than {finger_max:g} um")

    def record(self, finger_max=FINGER_MAX):
        return {"devices": dict(zip(self.names, (count // self.factor for count in self.counts))),
                "model": gmid.DEVICES[self.kind], "l_um": self.length, "family": self.family,
                "gate": self.gate, "source": self.source, "finger_um": self.finger_width,
                "unit_finger_um": self.unit, "factor": self.factor, "unit_fingers": self.factor == 1,
                "reason": self.reason(finger_max)}


def _listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def mirror_members(devices):
    """Groups of two or more devices that form a current mirror; pair devices are left out."""
    groups = {}
    for device in devices:
        if device.role in PAIR_ROLES:
            continue
        key = (device.kind, device.length, device.family, device.nets[1], device.nets[2])
        groups.setdefault(key, []).append(device)
    return [members for members in groups.values() if len(members) > 1]


def lone_fingers(width, finger_max=FINGER_MAX, grid=pdk.GRID):
    """Fewest fingers of at most FINGER_MAX for WIDTH, each on the grid; returns (fingers, finger width).

    The finger is the grid value whose total lies nearest WIDTH, the wider one on a tie.
    """
    _number(width, "device width")
    steps, limit = round(width / grid), math.floor(finger_max / grid + 1e-9)
    if steps < 1 or limit < 1:
        raise SizingError(f"width {width} um or finger limit {finger_max} um is below one grid step")
    count = -(-steps // limit)
    low = steps // count
    finger = min((step for step in (low, low + 1) if step <= limit),
                 key=lambda step: (abs(step * count - steps), -step))
    return count, round(finger * grid, 6)


def merge(devices, finger_max=FINGER_MAX, held=()):
    """Each device in the widest fingers up to FINGER_MAX that keep its mirror ratios.

    A mirror's unit fingers are merged by the largest common factor of their counts that
    keeps the finger within FINGER_MAX, so every member keeps one finger width and its
    ratio. Every other device except the pairs and HELD takes the fewest fingers of its
    width. Returns the devices, the mirrors and the width steps that the grid forced.
    """
    known = {device.name for device in devices}
    for name in held:
        if name not in known:
            raise SizingError(f"held device {name} is not a device of the stage")
    merged, mirrors, steps = {}, [], []
    for members in mirror_members(devices):
        names = tuple(device.name for device in members)
        widths = sorted({device.finger_width for device in members})
        if len(widths) > 1:
            raise SizingError(f"the mirror of {_listed(names)} holds fingers of {', '.join(f'{w:g}' for w in widths)} "
                              f"um; its members must share one finger width")
        unit, counts = widths[0], tuple(device.fingers for device in members)
        common = math.gcd(*counts)
        factor = max(factor for factor in range(1, common + 1)
                     if common % factor == 0 and _snap(factor * unit) <= finger_max + 1e-9)
        first = members[0]
        mirror = Mirror(first.kind, first.length, first.family, first.nets[1], first.nets[2], names, counts, unit,
                        factor)
        mirrors.append(mirror)
        inside = [name for name in names if name in held]
        if inside:
            raise SizingError(f"held device {_listed(inside)} belongs to a mirror, whose ratio sets its fingers")
        for device in members:
            merged[device.name] = replace(device, finger_width=mirror.finger_width, fingers=device.fingers // factor)

    for device in devices:
        if device.name in merged or device.role in PAIR_ROLES:
            continue
        if device.name in held:
            merged[device.name] = device
            continue
        fingers, finger = lone_fingers(device.width, finger_max)
        lone = replace(device, finger_width=finger, fingers=fingers)
        if abs(lone.width - device.width) > 1e-9:
            steps.append({"device": device.name, "sized_w_um": device.width, "w_um": lone.width})
        merged[device.name] = lone
    return [merged.get(device.name, device) for device in devices], mirrors, steps


# ------------------------------------------------------------------------------
# Figures from the tables
# ------------------------------------------------------------------------------

def worst(values, lowest=True):
    """(key, value) of the least (or greatest) value; refuses an empty or non-finite set."""
    if not values:
        raise SizingError("no values to pick the worst from")
    for key, value in values.items():
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise SizingError(f"{key}: value {value} is not a number")
    key = (min if lowest else max)(sorted(values), key=lambda name: values[name])
    return key, values[key]


def parallel(*resistances):
    return 1 / sum(1 / value for value in resistances)


class Stage:
    def __init__(self, targets, choices, tables, devices):
        self.targets, self.choices, self.tables, self.devices = targets, choices, tables, devices
        self.sized, self.mirrors, self.steps = devices, [], []
        self.corners = sorted({corner for _, corner in tables}, key=list(gmid.CORNERS).index)
        self.corrections = {}
        self.points = {}
        names = [device.name for device in devices]
        if len(set(names)) != len(names):
            raise SizingError("two devices share a name")

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise SizingError(f"no device {name}")

    def point(self, name, corner):
        device = self.device(name)
        key = (device, corner)
        if key not in self.points:
            self.points[key] = device.point(self.tables, corner)
        return self.points[key]

    def scaled(self, name, corner, quantity):
        """gm or gds of the whole device from the table's per-width figure."""
        return self.point(name, corner)[quantity] * self.device(name).width / gmid.TABLE_WIDTH

    # nodes set by the cascode bias diodes
    def fold(self, corner, diode=None):
        diode = diode or self.device("MB5")
        return diode.point(self.tables, corner)["vgs"] - self.point("MB3c", corner)["vgs"]

    def upper(self, corner, diode=None):
        """Drain of the PMOS sources, pa and pb."""
        diode = diode or self.device("MB11")
        return self.targets.vdd - (diode.point(self.tables, corner)["vgs"] - self.point("M5a", corner)["vgs"])

    def sides(self, corner, name, diode):
        """Margins of the node that DIODE sets, (below, above), from the tables with the simulated corrections."""
        t = self.targets
        if name == "MB5":
            node = self.fold(corner, diode)
            low = node - self.point("M3a", corner)["vdsat"] - t.margin
            high = (t.vcm - t.swing) - self.point("M4a", corner)["vdsat"] - t.margin - node
        else:
            node = self.upper(corner, diode)
            low = node - (t.vcm + t.swing) - self.point("M5a", corner)["vdsat"] - t.margin
            high = t.vdd - self.point("M6a", corner)["vdsat"] - t.margin - node
        low += self.corrections.get((name, corner, "low"), 0.0)
        high += self.corrections.get((name, corner, "high"), 0.0)
        return low, high

    def window(self, corner, name, diode):
        return min(self.sides(corner, name, diode))

    def centre_diode(self, name, kind, leg, nets):
        """Diode length, width and leg count that maximise the least margin of its node over every corner."""
        best = None
        for count in range(1, DIODE_LEGS + 1):
            for length in self.tables[(kind, self.corners[0])].lengths:
                for width in np.geomspace(DIODE_MIN, DIODE_MAX, SEARCH):
                    diode = Device(name, "bias", kind, length, _snap(width), 1, count * leg, nets)
                    try:
                        least = min(self.window(corner, name, diode) for corner in self.corners)
                    except gmid.TableError:
                        continue

                    # a further leg costs supply current, so it must buy LEG_TOLL of margin
                    toll = LEG_TOLL if best is not None and diode.current > best[1].current else 0.0
                    if best is None or least > best[0] + toll:
                        best = (least, diode)
        if best is None:
            raise SizingError(f"{name}: no diode from {DIODE_MIN} to {DIODE_MAX} um lies inside the tables")
        return best[1]

    def place_diodes(self):
        """Centre the two cascode bias diodes, add their legs and merge every device's fingers.

        The unit-finger devices are kept in SIZED, so each round merges from them afresh.
        """
        families = self.choices.families
        leg_p, leg_n = families["tail"].finger, families["sink"].finger
        self.sized = [device for device in self.sized if device.name not in ("MB5", "MB11", "MB4", "MB10", "MB10c")]
        vbnc = self.centre_diode("MB5", "nmos", leg_p, ("vbnc", "vbnc", "vss", "vss"))
        vbpc = self.centre_diode("MB11", "pmos", leg_n, ("vbpc", "vbpc", "vdda", "vdda"))
        self.sized = self.sized + [vbnc, vbpc] + diode_legs(self, vbnc.current, vbpc.current)
        self.devices, self.mirrors, self.steps = merge(self.sized, held=self.choices.held)

    def headroom(self, corner):
        """Margin left above vdsat and the target margin for each role, and three node voltages."""
        t = self.targets
        p = {device.name: device.point(self.tables, corner) for device in self.devices}
        source = t.input_cm + p["M1a"]["vgs"]
        fold, upper = self.fold(corner), self.upper(corner)
        gate = fold + p["M4a"]["vgs"]
        boost_source = fold + p["MA2a"]["vgs"]

        # at full swing one device of each CMFB pair carries the whole tail
        sensing = self.device("MC1a")
        cmfb_source = t.vcm - self.tables[("nmos", corner)].at(sensing.length, "id_w", 2 * sensing.density)["vgs"]
        margins = {
            "tail": t.vdd - source - p["M0"]["vdsat"],
            "pair": source - fold - p["M1a"]["vdsat"],
            "sink": fold - p["M3a"]["vdsat"],
            "ncascode": (t.vcm - t.swing) - fold - p["M4a"]["vdsat"],
            "pcascode": upper - (t.vcm + t.swing) - p["M5a"]["vdsat"],
            "source": t.vdd - upper - p["M6a"]["vdsat"],
            "cmfb_tail": cmfb_source - p["MCTa"]["vdsat"],
            "cmfb_pair": (t.vdd - p["MD2"]["vgs"]) - cmfb_source - p["MC1a"]["vdsat"],
            "boost_tail": t.vdd - boost_source - p["MATa"]["vdsat"],
            "boost_pair": boost_source - gate - p["MA2a"]["vdsat"],
            "boost_load": gate - p["MA4a"]["vdsat"],
        }
        margins = {name: value - t.margin for name, value in margins.items()}
        return margins, {"tail_headroom": t.vdd - source, "fold": fold, "upper": upper}

    def boost_gain(self, corner):
        gm = self.scaled("MA2a", corner, "gm")
        return gm / (self.scaled("MA2a", corner, "gds") + self.scaled("MA4a", corner, "gds"))

    def rout(self, corner):
        """Resistance of one output to ground, from the table conductances at |Vds| = 0.6 V."""
        g = {name: self.scaled(name, corner, "gds") for name in ("M1a", "M3a", "M4a", "M5a", "M6a", "M7a")}
        gm4, gm5 = self.scaled("M4a", corner, "gm"), self.scaled("M5a", corner, "gm")
        below = parallel(1 / g["M3a"], 1 / g["M1a"])
        down = 1 / g["M4a"] + below * (1 + self.boost_gain(corner) * gm4 / g["M4a"])
        above = parallel(1 / g["M6a"], 1 / g["M7a"])
        up = 1 / g["M5a"] + above * (1 + gm5 / g["M5a"])
        return parallel(down, up)

    def noise_factor(self, corner):
        """Thermal noise current of one output over 4 k T gm1, each device with its own gamma."""
        total = sum(self.point(name, corner)["gamma"] * self.scaled(name, corner, "gm")
                    for name in ("M1a", "M3a", "M6a", "M7a"))
        return total / self.scaled("M1a", corner, "gm")

    def supply_current(self):
        """Nominal current from vdda: every device with its source on vdda."""
        return sum(device.current for device in self.devices if device.nets[2] == "vdda")

    def pair_bench(self, corner, drain=None):
        """Pair bench with the drains at DRAIN, by default the fold voltage of the tables."""
        pair = self.device("M1a")
        drain = self.fold(corner) if drain is None else drain
        return gmid.PairBench(pair.finger_width, pair.fingers, pair.length, 2 * pair.current,
                              self.targets.input_cm, round(drain, 4))


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def _number(value, label):
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{label} {value} is not a number")
    return value


def check_pair(gm_id, targets):
    if _number(gm_id, "pair gm/Id") <= 0:
        raise SizingError(f"pair gm/Id {gm_id} must be above zero")
    if gm_id > targets.pair_gm_id_max:
        raise SizingError(f"pair gm/Id {gm_id:.3f} at {PAIR_CORNER} is above the limit {targets.pair_gm_id_max}")


def check_pairs(devices):
    for device in devices:
        if device.role not in PAIR_ROLES:
            continue
        if device.fingers % PAIR_STEP:
            raise SizingError(f"{device.name}: {device.fingers} fingers cannot form the pair primitive's "
                              f"ABBA groups of {PAIR_STEP}")
        if device.finger_width < PAIR_FINGER_MIN:
            raise SizingError(f"{device.name}: {device.finger_width} um fingers are narrower than the pair "
                              f"primitive's {PAIR_FINGER_MIN} um")


def check_current(current, targets):
    if _number(current, "supply current") <= 0:
        raise SizingError(f"supply current {current} must be above zero")
    if current > targets.current_max:
        raise SizingError(f"supply current {current * 1e6:.2f} uA is above the limit "
                          f"{targets.current_max * 1e6:.2f} uA")


def check_rout(routs, targets):
    corner, value = worst(routs)
    if value < targets.rout_min:
        raise SizingError(f"output resistance {value / 1e3:.1f} kohm at {corner} is below "
                          f"{targets.rout_min / 1e3:.1f} kohm")
    return corner, value


def check_gm(gms, targets):
    low_corner, low = worst(gms)
    high_corner, high = worst(gms, lowest=False)
    if low < targets.gm_low:
        raise SizingError(f"Gm {low * 1e3:.4f} mS at {low_corner} is below {targets.gm_low * 1e3:.4f} mS")
    if high > targets.gm_high:
        raise SizingError(f"Gm {high * 1e3:.4f} mS at {high_corner} is above {targets.gm_high * 1e3:.4f} mS")
    return (low_corner, low), (high_corner, high)


def check_margins(margins):
    """margins: corner -> {device or role: margin in V}; every margin must be zero or above."""
    least = {corner: worst(named) for corner, named in margins.items()}
    corner = worst({corner: value for corner, (_, value) in least.items()})[0]
    name, value = least[corner]
    if value < 0:
        raise SizingError(f"{name} is {-value * 1e3:.1f} mV short of its saturation margin at {corner}")
    return corner, name, value


def check_branch(branch, peak, targets):
    if _number(peak, "peak signal current") <= 0:
        raise SizingError(f"peak signal current {peak} must be above zero")
    if branch < targets.branch_ratio * peak:
        raise SizingError(f"branch current {branch * 1e6:.2f} uA is below {targets.branch_ratio} times the "
                          f"peak signal current {peak * 1e6:.2f} uA of one side")


def check_cm(errors, targets):
    corner, value = worst({corner: abs(error) for corner, error in errors.items()}, lowest=False)
    if value > targets.cm_error_max:
        raise SizingError(f"output common mode is {value * 1e3:.1f} mV from vcm at {corner}, above "
                          f"{targets.cm_error_max * 1e3:.1f} mV")
    return corner, value


# ------------------------------------------------------------------------------
# Stage check by ngspice
# ------------------------------------------------------------------------------

NOISE_FREQUENCY = 200e6     # above every device's flicker corner, below the gate-resistance rise
HOLD_STEP = 0.01            # V, differential step of the held outputs
TRANSFER_SPAN = 0.12        # V, stage transfer sweep, +/- differential
PORTS = ("vinp", "vinn", "voutp", "voutn", "vcm", "ibias", "vdda", "vss")


def netlist(stage):
    """The sized stage as a subcircuit of kit devices."""
    lines = [f".subckt gm_stage {' '.join(PORTS)}"] + [device.spice() for device in stage.devices]
    return "\n".join(lines + [".ends gm_stage"]) + "\n"


def check_deck(stage, corner):
    t = stage.targets
    probes = " ".join(f"@n.x1.x{device.name.lower()}.n{device.model}[{quantity}]"
                      for device in stage.devices for quantity in ("vdss", "ids"))
    lines = [f"* gm-stage check, {corner}", *gmid.section_lines(corner), netlist(stage),
             "X1 " + " ".join(PORTS) + " gm_stage",
             f"Vdda vdda 0 {t.vdd}", "Vss vss 0 0", f"Vcm vcm 0 {t.vcm}", f"Ibias ibias 0 {t.ibias:.6g}",
             f"Vic ic 0 {t.input_cm}", "Vid vid 0 dc 0 ac 1", "Einp vinp ic vid 0 0.5", "Einn vinn ic vid 0 -0.5",
             "Vod od 0 0", "Ehp hx vcm od 0 0.5", "Ehn nx vcm od 0 -0.5", "Vhp hp hx 0", "Vhn hn nx 0",
             "Rop voutp hp 1e15", "Ron voutn hn 1e15", "Hp np 0 Vhp 1", "Hn nn 0 Vhn 1",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"save all {probes}",

             # free outputs, common mode set by the CMFB
             "op",
             "let free_cm = (v(voutp) + v(voutn)) / 2",
             "let free_supply = -i(vdda)",
             "print free_cm free_supply",

             # outputs held at vcm
             "alter Rop = 1e-3", "alter Ron = 1e-3",
             "op",
             "print all",
             "let held_cmfb = @n.x1.xm7a.nsg13_lv_pmos[ids]",
             "print held_cmfb",
             f"noise v(np, nn) Vid lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}",
             "let held_noise = onoise_spectrum",
             "print held_noise",
             f"dc Vod {-HOLD_STEP} {HOLD_STEP} {HOLD_STEP}",
             "let held = i(vhp) - i(vhn)",
             f"let held_rout = 2 * {HOLD_STEP} / (held[0] - held[2])",
             "print held_rout",
             f"dc Vid {-TRANSFER_SPAN} {TRANSFER_SPAN} 0.001",
             "let iout = i(vhp) - i(vhn)",
             "wrdata transfer.txt iout",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


SCALARS = ("free_cm", "free_supply", "held_cmfb", "held_noise", "held_rout")
NODES = ("tail", "fa", "pa", "xn", "ga", "ibias")


def _voltage_key(net):
    return net if net in PORTS else f"x1.{net}"


def _vdsat_key(device):
    return f"@n.x1.x{device.name.lower()}.n{device.model}[vdss]"


def printed_names(stage):
    """Every value the stage check must print once: scalars, node voltages and vdsat of each device."""
    nets = {net for device in stage.devices for net in (device.nets[0], device.nets[2])} | set(NODES)
    return [*SCALARS, *sorted(_voltage_key(net) for net in nets if net != "vss"),
            *(_vdsat_key(device) for device in stage.devices)]


def read_values(text, names):
    """NAMES as printed by the stage check, each exactly once and finite."""
    return spice.parse(text, names, error=SizingError)


def _voltage(values, net):
    if net == "vss":
        return 0.0
    key = _voltage_key(net)
    if key not in values:
        raise SizingError(f"the stage check printed no voltage for {net}")
    return values[key]


def simulate(stage, corner, folder):
    """Operating point, held-output figures and transfer of the sized stage at one corner."""
    run = gmid.run_deck(check_deck(stage, corner), folder)
    try:
        values = read_values((run / "ngspice.log").read_text(), printed_names(stage))
    except SizingError as error:
        raise SizingError(f"{corner}: {error}") from None
    margins = {}
    for device in stage.devices:
        drain, _, source, _ = device.nets
        vds = _voltage(values, drain) - _voltage(values, source)
        if device.kind == "pmos":
            vds = -vds
        margins[device.name] = vds - abs(values[_vdsat_key(device)])
    data = gmid.read_wrdata(run / "transfer.txt")
    vid, iout = data["v-sweep"], data["iout"]
    gm = gmid.slope(vid, iout)
    kelvin = gmid.kelvin(corner)
    factor = values["held_noise"] ** 2 / (8 * gmid.BOLTZMANN * kelvin * gm)
    return {
        "cm_v": values["free_cm"],
        "cm_error_mv": (values["free_cm"] - stage.targets.vcm) * 1e3,
        "supply_ua": values["free_supply"] * 1e6,
        "gm_ms": gm * 1e3,
        "rout_kohm": values["held_rout"] / 1e3,
        "noise_factor": factor,
        "cmfb_ua": abs(values["held_cmfb"]) * 1e6,
        "hd3_pct": 100 * gmid.hd3(vid, iout, stage.targets.amplitude),
        "margins_mv": {name: round(value * 1e3, 1) for name, value in margins.items()},
        "nodes_v": {net: round(_voltage(values, net), 4) for net in NODES},
    }


def windows(stage, simulated):
    """Simulated margins (below, above) of the fold and upper nodes, as Stage.sides counts them."""
    t = stage.targets
    margins = {name: value / 1e3 for name, value in simulated["margins_mv"].items()}
    fold = (margins["M3a"] - t.margin, margins["M4a"] - t.swing - t.margin)
    upper = (margins["M5a"] - t.swing - t.margin, min(margins["M6a"], margins["M7a"]) - t.margin)
    return {"MB5": fold, "MB11": upper}


def tune(stage, folder, rounds=4):
    """Re-centre the bias diodes on the simulated margins until they stop moving; returns the last check."""
    for _ in range(rounds):
        simulated = {corner: simulate(stage, corner, Path(folder) / f"check_{corner}") for corner in stage.corners}
        before = (stage.device("MB5"), stage.device("MB11"))

        # corrections: simulated margin less the table's, each side of each node
        for corner in stage.corners:
            measured = windows(stage, simulated[corner])
            for name, diode in zip(("MB5", "MB11"), before):
                for side in ("low", "high"):
                    stage.corrections[(name, corner, side)] = 0.0
                table = stage.sides(corner, name, diode)
                for index, side in enumerate(("low", "high")):
                    stage.corrections[(name, corner, side)] = measured[name][index] - table[index]

        stage.place_diodes()
        if (stage.device("MB5"), stage.device("MB11")) == before:
            return simulated
    raise SizingError(f"the bias diodes still move after {rounds} simulated rounds")


SWINGING = ("M4a", "M4b", "M5a", "M5b")     # the output cascodes lose the output swing from their margin


def saturation(stage, simulated):
    """Simulated margin above vdsat of every signal-path device, the cascodes at the swing extreme.

    Bias devices are left out: each reference sees the drain voltage of its mirror, which
    matters more than its own saturation.
    """
    margins = {}
    for name, value in simulated["margins_mv"].items():
        if name.startswith("MB"):
            continue
        margins[name] = value / 1e3 - (stage.targets.swing if name in SWINGING else 0.0)
    return margins
