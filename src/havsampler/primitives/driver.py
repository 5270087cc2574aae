# ------------------------------------------------------------------------------
# driver.py    inverter driver for the switch gate lines
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import gdstk

from .. import devices, pdk
from . import (STRAP_HEIGHT, STRAP_SPACE, ParameterError, Primitive, fingered_device, gate_strap, guard_ring,
               routing, subckt)

PORTS = ["in", "out", "vdd", "vss"]
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

MIN_LENGTH = 0.13          # kit minimum, both devices
MIN_WIDTH = 0.15           # kit minimum, both devices
MIN_FINGER_WIDTH = 0.32    # contacts, a Via1 landing and the Metal1 minimum area on a drain strip

# Each finger's gate is contacted at one end only. At 8 ohm/sq (salicided poly,
# worst case) and 15 fF/um2 of gate (ss, -40 C, in inversion, overlaps
# included) a 10 um finger has Rsh Cg W^2 / 3 = 4 ps, small beside the 80 ps
# edge target.
MAX_FINGER_WIDTH = 10.0

PAD_WIDTH = 0.29           # Metal1 landing on a 0.16 um strip
RISER_WIDTH = 0.60         # Metal2 riser from the NMOS to the PMOS of a stage
RISER_GAP = 0.50           # riser to the nearest device edge
RING_MARGIN = 0.70         # ring opening to anything inside
RING_GAP = 1.00            # ptap ring to ntap ring, besides the n-well overhang
RING_WIDTH = 1.00


@dataclass(frozen=True)
class InverterStage:
    """One inverter of the driver.

    nmos_width     um, total over the NMOS fingers, at least 0.15 (kit minimum)
    pmos_width     um, total over the PMOS fingers, at least 0.15
    nmos_fingers   count, at least 1
    pmos_fingers   count, at least 1

    Every finger (width over fingers) lies on the 5 nm grid, between 0.32 um
    and 10 um.
    """

    nmos_width: float
    pmos_width: float
    nmos_fingers: int = 1
    pmos_fingers: int = 1

    def width(self, kind):
        return self.nmos_width if kind == "nmos" else self.pmos_width

    def fingers(self, kind):
        return self.nmos_fingers if kind == "nmos" else self.pmos_fingers

    def finger_width(self, kind):
        return pdk.snap(self.width(kind) / self.fingers(kind))


@dataclass(frozen=True)
class DriverParams:
    """An inverter chain on the switch supply, one or two stages in one cell.

    name     cell name
    stages   one or two InverterStage, input side first
    length   um, gate length of every device, on the 5 nm grid, at least 0.13
    kit      ihp-sg13g2 only
    """

    name: str
    stages: tuple
    length: float = MIN_LENGTH
    kit: str = pdk.KIT

    def check(self):
        if self.kit != pdk.KIT:
            raise ParameterError(f"{self.name}: kit = {self.kit!r} is not supported; drivers are drawn for {pdk.KIT}")
        if not isinstance(self.stages, tuple) or len(self.stages) not in (1, 2):
            count = len(self.stages) if isinstance(self.stages, (tuple, list)) else self.stages
            raise ParameterError(f"{self.name}: stages = {count!r} must be a tuple of one or two inverters")
        for index, stage in enumerate(self.stages):
            if not isinstance(stage, InverterStage):
                raise ParameterError(f"{self.name}: stages[{index}] = {stage!r} is not an InverterStage")
        self._check_length("length", self.length, MIN_LENGTH)
        for index, stage in enumerate(self.stages):
            for kind in MODELS:
                self._check_stage(f"stages[{index}].", stage, kind)
        return self

    def _check_length(self, field, value, least):
        if not pdk.on_grid(value):
            raise ParameterError(f"{self.name}: {field} = {value} um is off the {pdk.GRID} um grid")
        if value < least - 1e-9:
            raise ParameterError(f"{self.name}: {field} = {value} um is below the kit minimum {least} um")

    def _check_stage(self, prefix, stage, kind):
        width, fingers = stage.width(kind), stage.fingers(kind)
        count = f"{prefix}{kind}_fingers"
        if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
            raise ParameterError(f"{self.name}: {count} = {fingers!r} must be a whole number of at least 1")
        self._check_length(f"{prefix}{kind}_width", width, MIN_WIDTH)
        finger = width / fingers
        where = f"{self.name}: {prefix}{kind}_width = {width:g} um over {count} = {fingers} gives {finger:g} um fingers"
        if not pdk.on_grid(finger):
            raise ParameterError(f"{where}, off the {pdk.GRID} um grid")
        if finger < MIN_FINGER_WIDTH - 1e-9:
            raise ParameterError(f"{where}, below the {MIN_FINGER_WIDTH} um that holds the contacts and a Via1 landing")
        if finger > MAX_FINGER_WIDTH + 1e-9:
            raise ParameterError(f"{where}, above the {MAX_FINGER_WIDTH} um limit set by the gate poly RC; "
                                 f"use more fingers")

    def request(self, stage, kind):
        return devices.DeviceRequest(kind, {"w": devices.microns(stage.width(kind)),
                                            "l": devices.microns(self.length),
                                            "ng": str(stage.fingers(kind))}, self.kit)

    @property
    def inverting(self):
        return len(self.stages) % 2 == 1

    @property
    def device_count(self):
        """Devices once every finger is extracted on its own."""
        return sum(stage.nmos_fingers + stage.pmos_fingers for stage in self.stages)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def nodes(params):
    """Input and output net of each stage."""
    names = ["in"] + ["mid"] * (len(params.stages) - 1) + ["out"]
    return list(zip(names[:-1], names[1:]))


def netlist(params):
    """Subcircuit lines, one NMOS and one PMOS per stage, drain first."""
    params.check()
    lines = []
    for index, (stage, (gate, drain)) in enumerate(zip(params.stages, nodes(params)), start=1):
        for kind, rail in (("nmos", "vss"), ("pmos", "vdd")):
            lines.append(f"XM{kind[0].upper()}{index} {drain} {gate} {rail} {rail} {MODELS[kind]} "
                         f"w={devices.microns(stage.width(kind))} l={devices.microns(params.length)} "
                         f"ng={stage.fingers(kind)}")
    return lines


def spice(params):
    sizes = ", ".join(f"{stage.pmos_width:g}/{stage.nmos_width:g} um" for stage in params.stages)
    return subckt(params.name, PORTS, netlist(params),
                  f"{params.name}: {len(params.stages)}-stage inverter driver, PMOS/NMOS {sizes} "
                  f"by {params.length:g} um")


# ------------------------------------------------------------------------------
# Device geometry
# ------------------------------------------------------------------------------

def _device(params, index, kind, folder):
    stage = params.stages[index]
    return fingered_device(params.request(stage, kind), folder, f"{params.name}_{kind}{index + 1}",
                           stage.finger_width(kind), stage.fingers(kind), f"{params.name}: the {kind}")


def _draw_device(cell, device, x0, y0, flip, reach):
    """Place a device with Activ from y0 up, its gate strap and line, drain bus and source ties.

    The strap sits below Activ, or above it when FLIP is set, and the source
    strips run the other way for REACH um to meet the ring. Returns the gate
    line and the drain bus in the cell's frame.
    """
    finger = device["finger"]

    def frame(xa, ya, xb, yb):
        if flip:
            ya, yb = finger - yb, finger - ya
        return x0 + xa, y0 + ya, x0 + xb, y0 + yb

    def draw(layer_name, xa, ya, xb, yb):
        return routing.box(cell, layer_name, *frame(xa, ya, xb, yb))

    if flip:
        cell.add(gdstk.Reference(device["cell"], (x0, y0 + finger), x_reflection=True))
    else:
        cell.add(gdstk.Reference(device["cell"], (x0, y0)))

    line = gate_strap(cell, device, frame)

    # drains on Metal2, sources on Metal1 out to the ring
    pads = []
    for index, strip in enumerate(device["strips"]):
        centre = (strip[0] + strip[2]) / 2
        if index % 2:
            pad = frame(centre - PAD_WIDTH / 2, 0.0, centre + PAD_WIDTH / 2, finger)
            routing.box(cell, "Metal1", *pad)
            routing.cut_array(cell, "Via1", *pad)
            pads.append(pad)
        else:
            draw("Metal1", centre - PAD_WIDTH / 2, finger - PAD_WIDTH, centre + PAD_WIDTH / 2, finger + reach)
    bus = (pads[0][0], pads[0][1], pads[-1][2], pads[0][3])
    routing.box(cell, "Metal2", *bus)
    return line, bus


# ------------------------------------------------------------------------------
# Layout and netlist
# ------------------------------------------------------------------------------

def generate(params, device_folder="build/devices"):
    params.check()
    built = [{kind: _device(params, index, kind, device_folder) for kind in MODELS}
             for index in range(len(params.stages))]
    cell = gdstk.Cell(params.name)

    # rows: NMOS Activ from y = 0, PMOS Activ from pmos_y, rings around each row
    nmos_top = max(stage["nmos"]["finger"] for stage in built)
    nmos_ring_bottom = -(STRAP_SPACE + STRAP_HEIGHT + RING_MARGIN)
    nmos_ring_top = pdk.snap(nmos_top + RING_MARGIN)
    pmos_ring_bottom = pdk.snap(nmos_ring_top + 2 * RING_WIDTH + RING_GAP + guard_ring.NWELL_ENCLOSURE)
    pmos_y = pdk.snap(pmos_ring_bottom + RING_MARGIN)
    pmos_top = max(stage["pmos"]["finger"] for stage in built)
    pmos_ring_top = pdk.snap(pmos_y + pmos_top + STRAP_SPACE + STRAP_HEIGHT + RING_MARGIN)
    overlap = RING_WIDTH / 2

    # columns: a riser, then each stage followed by its output riser
    risers = [(0.0, RISER_WIDTH)]
    stages = []
    x = RISER_WIDTH + RISER_GAP
    for stage in built:
        span = max(stage[kind]["activ"][2] for kind in MODELS)
        lines, buses = [], []
        for kind, y0, flip, reach in (("nmos", 0.0, False, nmos_ring_top + overlap - stage["nmos"]["finger"]),
                                      ("pmos", pmos_y, True, pmos_y - pmos_ring_bottom + overlap)):
            device = stage[kind]
            offset = pdk.snap(x + (span - device["activ"][2]) / 2)
            line, bus = _draw_device(cell, device, offset, y0, flip, reach)
            lines.append(line)
            buses.append(bus)
        stages.append({"left": x, "right": pdk.snap(x + span), "lines": lines, "buses": buses})
        x = pdk.snap(x + span + RISER_GAP)
        risers.append((x, pdk.snap(x + RISER_WIDTH)))
        x = pdk.snap(x + RISER_WIDTH + RISER_GAP)

    # gate lines to the riser before each stage, drain buses to the one after
    for index, stage in enumerate(stages):
        before, after = risers[index], risers[index + 1]
        for line in stage["lines"]:
            routing.box(cell, "Metal2", before[0], line[1], line[2], line[3])
        for bus in stage["buses"]:
            routing.box(cell, "Metal2", bus[0], bus[1], after[1], bus[3])
    for index, (left, right) in enumerate(risers):
        ends = []
        if index < len(stages):
            ends += [value for line in stages[index]["lines"] for value in (line[1], line[3])]
        if index > 0:
            ends += [value for bus in stages[index - 1]["buses"] for value in (bus[1], bus[3])]
        routing.box(cell, "Metal2", left, min(ends), right, max(ends))

    # rings, one x span for both
    x0 = -RING_MARGIN
    x1 = pdk.snap(risers[-1][1] + RING_MARGIN)
    rings = []
    for kind, y0, y1, net in (("ptap", nmos_ring_bottom, nmos_ring_top, "vss"),
                              ("ntap", pmos_ring_bottom, pmos_ring_top, "vdd")):
        ring = guard_ring.GuardRingParams(f"{params.name}_{kind}", pdk.snap(x1 - x0), pdk.snap(y1 - y0),
                                          width=RING_WIDTH, kind=kind, net=net)
        rings.append(guard_ring.expected(ring, x0, pdk.snap(y0)))
        outer = guard_ring.draw(cell, ring, x0, pdk.snap(y0))
        centre = pdk.snap((x0 + x1) / 2)
        routing.pin(cell, "Metal1", net, centre - 0.5, outer[1], centre + 0.5, outer[1] + RING_WIDTH)

    # input and output pins where the risers cross between the rows
    pin_bottom, pin_top = nmos_top, pmos_y
    routing.pin(cell, "Metal2", "in", risers[0][0], pin_bottom, risers[0][1], pin_top)
    routing.pin(cell, "Metal2", "out", risers[-1][0], pin_bottom, risers[-1][1], pin_top)

    box = cell.bounding_box()
    facts = {
        "area_um2": (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]),
        "width_um": box[1][0] - box[0][0],
        "height_um": box[1][1] - box[0][1],
        "stages_um": [[stage["left"], stage["right"]] for stage in stages],
        "devices": params.device_count,
        "rings": rings,
    }
    return Primitive(params.name, cell, spice(params), list(PORTS), params, facts)
