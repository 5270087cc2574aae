# ------------------------------------------------------------------------------
# transmission_gate.py    matched CMOS transmission-gate switch pair
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import gdstk

from .. import devices, pdk
from . import (STRAP_HEIGHT, STRAP_SPACE, ParameterError, Primitive, fingered_device, gate_strap, guard_ring,
               routing, subckt)

PORTS = ["ap", "bp", "an", "bn", "on", "off", "vdd", "vss"]

MIN_LENGTH = 0.13          # thin-oxide gate length
MIN_FINGER_WIDTH = 1.0     # room for both source-drain buses on one finger

# A 20 um finger at L = 0.25 um contacted at one end holds 80 squares of
# silicided gate poly (7 ohm per square, the kit's rsil) and about 80 fF of gate
# (16 fF/um2), so its far end lags by RC / 2, some 20 ps, a fifth of the 100 ps
# edge of the switch drivers. A 40 um finger contacted at both ends is two such
# halves fed from their outer ends, so its middle lags by the same 20 ps.
MAX_FINGER_WIDTH = 40.0
ONE_END_FINGER_WIDTH = 20.0

STRAP_REACH = STRAP_SPACE + STRAP_HEIGHT   # gate strap past the end of Activ
RISER_WIDTH = 0.29         # Metal3 from the near gate line to the far one, one Via2 wide

BUS_SPACE = 0.21           # Metal2 between the two buses on a finger, more where they are wide and long
PAD_WIDTH = 0.29           # Metal1 landing on a 0.16 um strip
VERTICAL_WIDTH = 0.60      # Metal2 riser from the NMOS bus to the PMOS bus
VERTICAL_GAP = 0.50        # riser to the nearest device edge
CENTRE_GAP = 1.00          # between the two inner risers
RING_MARGIN = 0.70         # ring opening to anything inside
RING_GAP = 1.00            # ptap ring to ntap ring, besides the n-well overhang
RING_WIDTH = 1.00


@dataclass(frozen=True)
class TransmissionGateParams:
    name: str
    nmos_width: float        # um, total over the fingers of one gate
    pmos_width: float
    length: float
    fingers: int = 1
    strapped_ends: int = 2   # gate contacted at one end of the fingers, or at both
    kit: str = pdk.KIT

    def check(self):
        if self.kit != pdk.KIT:
            raise ParameterError(f"{self.name}: kit {self.kit!r} is not supported; switches are drawn for {pdk.KIT}")
        if not isinstance(self.fingers, int) or self.fingers < 1:
            raise ParameterError(f"{self.name}: fingers = {self.fingers} must be a whole number of at least one")
        if not isinstance(self.strapped_ends, int) or isinstance(self.strapped_ends, bool) \
                or self.strapped_ends not in (1, 2):
            raise ParameterError(f"{self.name}: strapped_ends = {self.strapped_ends!r} must be 1 or 2")
        for label, value in (("nmos_width", self.nmos_width), ("pmos_width", self.pmos_width),
                             ("length", self.length)):
            if value <= 0:
                raise ParameterError(f"{self.name}: {label} = {value} um must be above zero")
            if not pdk.on_grid(value):
                raise ParameterError(f"{self.name}: {label} = {value} um is off the {pdk.GRID} um grid")
        if self.length < MIN_LENGTH - 1e-9:
            raise ParameterError(f"{self.name}: length {self.length} um is below the thin-oxide minimum {MIN_LENGTH} um")
        for label, value in (("nmos_width", self.nmos_width), ("pmos_width", self.pmos_width)):
            finger = value / self.fingers
            if not pdk.on_grid(finger):
                raise ParameterError(f"{self.name}: {label} = {value} um over {self.fingers} fingers gives "
                                     f"{finger:g} um, off the {pdk.GRID} um grid")
            if finger < MIN_FINGER_WIDTH - 1e-9:
                raise ParameterError(f"{self.name}: {label} = {value} um over {self.fingers} fingers gives "
                                     f"{finger:g} um, below the {MIN_FINGER_WIDTH} um finger that holds both buses")
            if finger > MAX_FINGER_WIDTH + 1e-9:
                raise ParameterError(f"{self.name}: {label} = {value} um over {self.fingers} fingers gives "
                                     f"{finger:g} um, above {MAX_FINGER_WIDTH} um; use more fingers")
            if self.strapped_ends == 1 and finger > ONE_END_FINGER_WIDTH + 1e-9:
                raise ParameterError(f"{self.name}: strapped_ends = 1 with {label} = {value} um over "
                                     f"{self.fingers} fingers gives {finger:g} um, above the "
                                     f"{ONE_END_FINGER_WIDTH} um of a gate contacted at one end; strap both ends "
                                     f"or use more fingers")
        return self

    def finger_width(self, device):
        return pdk.snap((self.nmos_width if device == "nmos" else self.pmos_width) / self.fingers)

    def request(self, device):
        width = self.nmos_width if device == "nmos" else self.pmos_width
        return devices.DeviceRequest(device, {"w": devices.microns(width), "l": devices.microns(self.length),
                                              "ng": str(self.fingers)}, self.kit)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def netlist(params):
    """Subcircuit lines: one NMOS and one PMOS per side, in the layout's order."""
    params.check()
    size = f"l={devices.microns(params.length)} ng={params.fingers}"
    nmos = f"w={devices.microns(params.nmos_width)} {size}"
    pmos = f"w={devices.microns(params.pmos_width)} {size}"

    # The model gives the drain the inner diffusion of an even finger count,
    # so the drain is the b terminal, whose strips are the inner ones.
    return [
        f"XMNP bp on ap vss sg13_lv_nmos {nmos}",
        f"XMPP bp off ap vdd sg13_lv_pmos {pmos}",
        f"XMNN bn on an vss sg13_lv_nmos {nmos}",
        f"XMPN bn off an vdd sg13_lv_pmos {pmos}",
    ]


def spice(params):
    return subckt(params.name, PORTS, netlist(params),
                  f"{params.name}: transmission-gate pair, NMOS {params.nmos_width:g} um and PMOS "
                  f"{params.pmos_width:g} um by {params.length:g} um in {params.fingers} fingers")


# ------------------------------------------------------------------------------
# Device geometry
# ------------------------------------------------------------------------------

def _device(params, device, folder):
    return fingered_device(params.request(device), folder, f"{params.name}_{device}", params.finger_width(device),
                           params.fingers, f"{params.name}: the {device}")


def _draw_device(half, device, x0, y0, flip, ends):
    """Place a device with Activ from y0 up and draw its gate straps and buses.

    The near gate strap sits below Activ, or above it when FLIP is set, and with
    ENDS = 2 a second one sits at the far end, joined to the near gate line by
    Metal3 risers. Returns the extents of the a bus, b bus and near gate line in
    the half's frame.
    """
    finger = device["finger"]

    def frame(xa, ya, xb, yb):
        if flip:
            ya, yb = finger - yb, finger - ya
        return x0 + xa, y0 + ya, x0 + xb, y0 + yb

    def far_frame(xa, ya, xb, yb):
        return frame(xa, finger - yb, xb, finger - ya)

    if flip:
        half.add(gdstk.Reference(device["cell"], (x0, y0 + finger), x_reflection=True))
    else:
        half.add(gdstk.Reference(device["cell"], (x0, y0)))

    line = gate_strap(half, device, frame)
    if ends == 2:
        _gate_risers(half, line, gate_strap(half, device, far_frame))

    # source-drain landings, a strips away from the gate and b strips beside it
    middle = finger / 2
    space = bus_space(finger, device["strips"])
    spans = {"a": (middle + space / 2, finger), "b": (0.0, middle - space / 2)}
    reach = {"a": [], "b": []}
    for index, strip in enumerate(device["strips"]):
        net = "a" if index % 2 == 0 else "b"
        centre = (strip[0] + strip[2]) / 2
        low, high = spans[net]
        pad = frame(centre - PAD_WIDTH / 2, low, centre + PAD_WIDTH / 2, high)
        routing.box(half, "Metal1", *pad)
        routing.cut_array(half, "Via1", *pad)
        reach[net].append(pad)
    buses = {}
    for net, pads in reach.items():
        buses[net] = (min(pad[0] for pad in pads), pads[0][1], max(pad[2] for pad in pads), pads[0][3])
    return buses["a"], buses["b"], line


def bus_space(finger, strips):
    """Metal2 space between the a and b buses of one device, for their height and parallel run."""
    # The a bus runs out to the left riser and the b bus to the right one, so
    # they face each other from the first b strip to the last a strip.
    centres = [(strip[0] + strip[2]) / 2 for strip in strips]
    a_right = max(centres[0::2]) + PAD_WIDTH / 2
    b_left = min(centres[1::2]) - PAD_WIDTH / 2
    height = finger / 2 - BUS_SPACE / 2
    return pdk.metal_space("Metal2", height, max(0.0, a_right - b_left))


def _gate_risers(half, near, far):
    """Metal3 risers over the device from the near gate line to the far one, one at each end where two fit."""
    left, right = max(near[0], far[0]), min(near[2], far[2])
    space = pdk.METAL_RULES["Metal3"][1]
    if right - left >= 2 * RISER_WIDTH + space - 1e-9:
        columns = [(left, left + RISER_WIDTH), (right - RISER_WIDTH, right)]
    else:
        centre = pdk.snap((left + right) / 2 - RISER_WIDTH / 2)
        columns = [(centre, centre + RISER_WIDTH)]
    for x0, x1 in columns:
        routing.box(half, "Metal3", x0, min(near[1], far[1]), x1, max(near[3], far[3]))
        for line in (near, far):
            routing.cut_array(half, "Via2", x0, line[1], x1, line[3])


def _draw_half(params, nmos, pmos):
    """One transmission gate (the P side) with its risers, NMOS below and PMOS above."""
    half = gdstk.Cell(f"{params.name}_half")
    span = max(nmos["activ"][2], pmos["activ"][2])
    nmos_x = pdk.snap((span - nmos["activ"][2]) / 2)
    pmos_x = pdk.snap((span - pmos["activ"][2]) / 2)

    # vertical stack from the NMOS Activ at y = 0
    far_reach = STRAP_REACH if params.strapped_ends == 2 else 0.0
    nmos_ring_top = pdk.snap(nmos["finger"] + far_reach + RING_MARGIN)
    pmos_ring_bottom = nmos_ring_top + 2 * RING_WIDTH + RING_GAP + guard_ring.NWELL_ENCLOSURE
    pmos_y = pdk.snap(pmos_ring_bottom + RING_MARGIN + far_reach)

    nmos_a, nmos_b, on_line = _draw_device(half, nmos, nmos_x, 0.0, False, params.strapped_ends)
    pmos_a, pmos_b, off_line = _draw_device(half, pmos, pmos_x, pmos_y, True, params.strapped_ends)

    # risers: a outside on the left, b inside on the right
    a_right = -VERTICAL_GAP
    a_left = a_right - VERTICAL_WIDTH
    b_left = span + VERTICAL_GAP
    b_right = b_left + VERTICAL_WIDTH
    routing.box(half, "Metal2", a_left, nmos_a[1], nmos_a[2], nmos_a[3])
    routing.box(half, "Metal2", a_left, pmos_a[1], pmos_a[2], pmos_a[3])
    routing.box(half, "Metal2", a_left, nmos_a[1], a_right, pmos_a[3])
    routing.box(half, "Metal2", nmos_b[0], nmos_b[1], b_right, nmos_b[3])
    routing.box(half, "Metal2", pmos_b[0], pmos_b[1], b_right, pmos_b[3])
    routing.box(half, "Metal2", b_left, nmos_b[1], b_right, pmos_b[3])

    layout = {
        "inner_riser": b_right, "on": on_line, "off": off_line,
        "nmos_ring": (a_left - RING_MARGIN, on_line[1] - RING_MARGIN, b_right + RING_MARGIN, nmos_ring_top),
        "pmos_ring": (a_left - RING_MARGIN, pmos_ring_bottom, b_right + RING_MARGIN,
                      off_line[3] + RING_MARGIN),
        "a_pin": (a_left, nmos_a[3], a_right, pmos_a[1]),
        "b_pin": (b_left, nmos_b[3], b_right, pmos_b[1]),
    }
    return half, layout


# ------------------------------------------------------------------------------
# Layout and netlist
# ------------------------------------------------------------------------------

def generate(params, device_folder="build/devices"):
    params.check()
    nmos = _device(params, "nmos", device_folder)
    pmos = _device(params, "pmos", device_folder)
    half, layout = _draw_half(params, nmos, pmos)

    # P side as drawn, N side mirrored about the centre line
    centre = pdk.snap(layout["inner_riser"] + CENTRE_GAP / 2)
    cell = gdstk.Cell(params.name)
    cell.add(gdstk.Reference(half, (0, 0)))
    cell.add(gdstk.Reference(half, (2 * centre, 0), rotation=math.pi, x_reflection=True))

    def mirror(box):
        return 2 * centre - box[2], box[1], 2 * centre - box[0], box[3]

    # phase lines across both sides
    for name in ("on", "off"):
        line = layout[name]
        routing.box(cell, "Metal2", line[0], line[1], 2 * centre - line[0], line[3])
        routing.pin(cell, "Metal2", name, centre - 0.5, line[1], centre + 0.5, line[3])

    # rings
    rings = []
    for key, kind, net in (("nmos_ring", "ptap", "vss"), ("pmos_ring", "ntap", "vdd")):
        x0, y0, _, y1 = layout[key]
        ring = guard_ring.GuardRingParams(f"{params.name}_{kind}", pdk.snap(2 * (centre - x0)),
                                          pdk.snap(y1 - y0), width=RING_WIDTH, kind=kind, net=net)
        rings.append(guard_ring.expected(ring, pdk.snap(x0), pdk.snap(y0)))
        outer = guard_ring.draw(cell, ring, pdk.snap(x0), pdk.snap(y0))
        routing.pin(cell, "Metal1", net, centre - 0.5, outer[1], centre + 0.5, outer[1] + RING_WIDTH)

    # terminal pins on the risers
    for side, (a, b) in (("p", (layout["a_pin"], layout["b_pin"])),
                         ("n", (mirror(layout["a_pin"]), mirror(layout["b_pin"])))):
        routing.pin(cell, "Metal2", f"a{side}", *a)
        routing.pin(cell, "Metal2", f"b{side}", *b)

    box = cell.bounding_box()
    facts = {
        "area_um2": (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]),
        "width_um": box[1][0] - box[0][0],
        "height_um": box[1][1] - box[0][1],
        "centre_x_um": centre,
        "nmos_finger_um": nmos["finger"],
        "pmos_finger_um": pmos["finger"],
        "strapped_ends": params.strapped_ends,
        "rings": rings,
    }
    return Primitive(params.name, cell, spice(params), list(PORTS), params, facts)
