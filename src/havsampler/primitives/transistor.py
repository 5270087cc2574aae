# ------------------------------------------------------------------------------
# transistor.py    fingered MOS device with its terminals on Metal2
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import gdstk

from .. import devices, pdk
from . import ParameterError, Primitive, fingered_device, gate_strap, routing, strap_tracks, subckt

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
PORTS = ["d", "g", "s", "b"]

MIN_LENGTH = 0.13          # kit minimum
MIN_FINGER = 1.0           # two Metal2 straps over the diffusion at the Metal2 pitch
MAX_FINGER = 10.0
MAX_FINGERS = 40
PAD = 0.29                 # Metal1 landing of a Via1 on a 0.16 um strip
TRACK_MAX = 1.0
LANE = 0.50                # Via2 pad plus the Metal3 space
LANES = 3                  # drain, source and gate each reached from above or below


@dataclass(frozen=True)
class TransistorParams:
    name: str
    kind: str                # nmos or pmos
    finger_width: float      # um
    length: float            # um
    fingers: int
    kit: str = pdk.KIT

    def check(self):
        if self.kit != pdk.KIT:
            raise ParameterError(f"{self.name}: kit {self.kit!r} is not supported; devices are drawn for {pdk.KIT}")
        if self.kind not in MODELS:
            raise ParameterError(f"{self.name}: kind {self.kind!r} is not built; choose one of {', '.join(MODELS)}")
        for label, value in (("finger_width", self.finger_width), ("length", self.length)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{self.name}: {label} {value!r} is not a number")
            if value <= 0:
                raise ParameterError(f"{self.name}: {label} = {value} um must be above zero")
            if not pdk.on_grid(value):
                raise ParameterError(f"{self.name}: {label} = {value} um is off the {pdk.GRID} um grid")
        if self.length < MIN_LENGTH - 1e-9:
            raise ParameterError(f"{self.name}: length {self.length} um is below the kit minimum {MIN_LENGTH} um")
        if self.finger_width < MIN_FINGER - 1e-9:
            raise ParameterError(f"{self.name}: finger width {self.finger_width} um leaves no room for the drain "
                                 f"and source straps over the diffusion; at least {MIN_FINGER} um is needed")
        if self.finger_width > MAX_FINGER + 1e-9:
            raise ParameterError(f"{self.name}: finger width {self.finger_width} um is above the {MAX_FINGER} um "
                                 f"that one gate contact at the finger's end serves")
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or not 1 <= self.fingers <= MAX_FINGERS:
            raise ParameterError(f"{self.name}: fingers = {self.fingers!r} must be a whole number from 1 to "
                                 f"{MAX_FINGERS}")
        return self

    @property
    def model(self):
        return MODELS[self.kind]

    @property
    def width(self):
        return pdk.snap(self.finger_width * self.fingers)

    def request(self):
        return devices.DeviceRequest(self.kind, {"w": devices.microns(self.width), "l": devices.microns(self.length),
                                                 "ng": str(self.fingers)}, self.kit)


def netlist(params):
    return [f"XM d g s b {params.model} w={devices.microns(params.width)} l={devices.microns(params.length)} "
            f"ng={params.fingers}"]


def generate(params, device_folder="build/devices"):
    params.check()
    device = fingered_device(params.request(), device_folder, f"{params.name}_device", params.finger_width,
                             params.fingers, f"{params.name}: the {params.kind}")
    cell = gdstk.Cell(params.name)
    cell.add(gdstk.Reference(device["cell"], (0, 0)))
    gate = gate_strap(cell, device, lambda *box: box)

    # source strips to the lower strap, drain strips to the upper one
    strips = [(strip[0] + strip[2]) / 2 for strip in device["strips"]]
    left, right = pdk.snap(strips[0] - PAD / 2), pdk.snap(strips[-1] + PAD / 2)
    least = (LANES - 1) * LANE + PAD
    if right - left < least:
        grow = pdk.snap((least - (right - left)) / 2 + pdk.GRID / 2)
        left, right = pdk.snap(left - grow), pdk.snap(right + grow)
    size, centres = strap_tracks(params.finger_width, 2, PAD, TRACK_MAX, right - left)
    terminals = {}
    for net, centre in (("s", centres[0]), ("d", centres[1])):
        terminals[net] = (left, pdk.snap(centre - size / 2), right, pdk.snap(centre + size / 2))
        routing.box(cell, "Metal2", *terminals[net])
    for index, centre in enumerate(strips):
        _, y0, _, y1 = terminals["d" if index % 2 else "s"]
        routing.via_stack(cell, "Metal1", "Metal2", centre - PAD / 2, y0, centre + PAD / 2, y1)

    # gate line as wide as the straps
    terminals["g"] = (min(left, gate[0]), gate[1], max(right, gate[2]), gate[3])
    routing.box(cell, "Metal2", *terminals["g"])
    terminals = {net: tuple(pdk.snap(value) for value in box) for net, box in terminals.items()}

    title = (f"{params.name}: {params.kind}, {params.fingers} fingers of {params.finger_width:g}/{params.length:g} um, "
             f"bulk from the well or substrate it is placed in")
    (x0, y0), (x1, y1) = cell.bounding_box()
    facts = {
        "area_um2": (x1 - x0) * (y1 - y0),
        "model": params.model,
        "fingers": params.fingers,
        "terminals": {net: list(box) for net, box in terminals.items()},
        "span": [min(box[0] for box in terminals.values()), max(box[2] for box in terminals.values())],
        "activ": list(device["activ"]),
    }
    return Primitive(params.name, cell, subckt(params.name, PORTS, netlist(params), title), list(PORTS), params, facts)
