# ------------------------------------------------------------------------------
# gm_stage.py    gm-stage schematic from the sizing record
# ------------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from .. import devices, pdk
from ..primitives import ParameterError, differential_pair
from .pair_cells import CMFB_PAIR, INPUT_PAIR

NAME = "gm_stage"
PORTS = ("vinp", "vinn", "voutp", "voutn", "vcm", "ibias", "vdda", "vss")
COMMAND = "python -m havsampler.blocks.gm_stage"
RECORD = "build/sizing/record.json"
OUT = "build/netlist/gm_stage.spice"
DEVICE_FOLDER = "build/devices"

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
FIELDS = ("name", "model", "w_um", "l_um", "fingers", "finger_um", "nets")
TERMINALS = ("d", "g", "s", "b")
DEVICE_NAME = re.compile(r"^M[A-Za-z0-9]+$")
NET_NAME = re.compile(r"^[a-z][a-z0-9_]*$")


class SchematicError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Topology
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Pair:
    instance: str
    cell: differential_pair.DifferentialPairParams
    sides: tuple            # record devices drawn as side A and side B


PAIRS = (
    Pair("Xinput", INPUT_PAIR, ("M1a", "M1b")),
    Pair("Xcmfb_a", CMFB_PAIR, ("MC1a", "MC2a")),
    Pair("Xcmfb_b", CMFB_PAIR, ("MC1b", "MC2b")),
)

GROUPS = (
    ("signal path", ("M0", "M3a", "M3b", "M4a", "M4b", "M5a", "M5b", "M6a", "M6b", "M7a", "M7b")),
    ("cascode regulation", ("MA1a", "MA2a", "MATa", "MA3a", "MA4a", "MA1b", "MA2b", "MATb", "MA3b", "MA4b")),
    ("common-mode feedback", ("MCTa", "MCTb", "MD1", "MD1c", "MD2", "MD2c")),
    ("bias", ("MB1", "MB1c", "MB2", "MB2c", "MB3c", "MB3", "MB4", "MB5", "MB6", "MB6c", "MB7c", "MB7", "MB8c",
              "MB8", "MB9c", "MB9", "MB10c", "MB10", "MB11")),
)


def names():
    """Every device the gm-stage holds, pair sides first."""
    return [name for pair in PAIRS for name in pair.sides] + [name for _, group in GROUPS for name in group]


# ------------------------------------------------------------------------------
# Sizing record
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Sized:
    name: str
    model: str
    width: float            # um, all fingers
    length: float           # um
    fingers: int
    finger: float           # um
    nets: tuple             # drain, gate, source, bulk

    @property
    def kind(self):
        return MODELS[self.model]

    def line(self, nets=None):
        drain, gate, source, bulk = nets or self.nets
        return (f"X{self.name} {drain} {gate} {source} {bulk} {self.model} "
                f"w={self.width:g}u l={self.length:g}u ng={self.fingers}")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"{path}: no sizing record; run make sizing first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SchematicError(f"{path}: the sizing record is not JSON ({error})") from None


def _length(entry, key, label):
    value = entry[key]
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SchematicError(f"{label}: {key} {value!r} is not a number")
    if value <= 0:
        raise SchematicError(f"{label}: {key} {value} must be above zero")
    if not pdk.on_grid(value):
        raise SchematicError(f"{label}: {key} {value} is off the {pdk.GRID} um grid")
    return float(value)


def _device(entry, index):
    if not isinstance(entry, dict):
        raise SchematicError(f"device {index} of the record is not an object")
    label = entry.get("name", f"device {index}")
    absent = [key for key in FIELDS if key not in entry]
    if absent:
        raise SchematicError(f"{label}: the record gives no {', '.join(absent)}")
    name = entry["name"]
    if not isinstance(name, str) or not DEVICE_NAME.match(name):
        raise SchematicError(f"device {index}: name {name!r} is not a device name")
    if entry["model"] not in MODELS:
        raise SchematicError(f"{name}: model {entry['model']!r} is not one of {', '.join(MODELS)}")
    width, length, finger = (_length(entry, key, name) for key in ("w_um", "l_um", "finger_um"))
    fingers = entry["fingers"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SchematicError(f"{name}: fingers {fingers!r} must be a whole number of at least one")
    if length < differential_pair.MIN_LENGTH:
        raise SchematicError(f"{name}: length {length} um is below the kit minimum {differential_pair.MIN_LENGTH} um")
    if abs(finger * fingers - width) > 1e-6:
        raise SchematicError(f"{name}: {fingers} fingers of {finger} um do not make w = {width} um")
    nets = entry["nets"]
    if not isinstance(nets, dict) or sorted(nets) != sorted(TERMINALS):
        raise SchematicError(f"{name}: nets must name exactly the terminals d, g, s and b")
    for terminal in TERMINALS:
        if not isinstance(nets[terminal], str) or not NET_NAME.match(nets[terminal]):
            raise SchematicError(f"{name}: net {nets[terminal]!r} on {terminal} is not a net name")
    return Sized(name, entry["model"], width, length, fingers, finger, tuple(nets[key] for key in TERMINALS))


def sized(record, kit=pdk.KIT):
    """The record's devices by name, each checked, exactly the gm-stage's set."""
    if kit != pdk.KIT:
        raise SchematicError(f"kit {kit!r} is not supported; the gm-stage is drawn for {pdk.KIT}")
    if not isinstance(record, dict):
        raise SchematicError("the sizing record is not a JSON object")
    if record.get("kit") != pdk.KIT:
        raise SchematicError(f"the record was sized for kit {record.get('kit')!r}, not {pdk.KIT}")
    entries = record.get("devices")
    if not isinstance(entries, list) or not entries:
        raise SchematicError("the sizing record holds no device list")
    found = {}
    for index, entry in enumerate(entries):
        device = _device(entry, index)
        if device.name in found:
            raise SchematicError(f"{device.name} appears twice in the record")
        found[device.name] = device
    missing = [name for name in names() if name not in found]
    if missing:
        raise SchematicError(f"the record lacks {', '.join(missing)}")
    extra = sorted(set(found) - set(names()))
    if extra:
        raise SchematicError(f"the record holds {', '.join(extra)}, which the gm-stage does not have")
    nets = {net for device in found.values() for net in device.nets}
    unused = [port for port in PORTS if port not in nets]
    if unused:
        raise SchematicError(f"port {', '.join(unused)} reaches no device of the record")
    return found


# ------------------------------------------------------------------------------
# Pairs
# ------------------------------------------------------------------------------

def describe(params):
    return f"{params.kind}, {params.fingers} x {params.width:g}/{params.length:g} um per side"


def pair_params(pair, found):
    """The pair cell the record's two devices make; it must be the signed-off cell."""
    first, second = (found[name] for name in pair.sides)
    for label, left, right in (("model", first.model, second.model), ("length", first.length, second.length),
                               ("finger width", first.finger, second.finger),
                               ("fingers", first.fingers, second.fingers),
                               ("source", first.nets[2], second.nets[2]), ("bulk", first.nets[3], second.nets[3])):
        if left != right:
            raise SchematicError(f"{first.name} and {second.name} differ in {label} ({left} against {right}), "
                                 f"so they do not form a pair")
    if first.kind == "pmos" and first.nets[3] != first.nets[2]:
        raise SchematicError(f"{first.name}: the pair's n-well is on {first.nets[3]}, not on its common source "
                             f"{first.nets[2]}")
    if first.kind == "nmos" and first.nets[3] != "vss":
        raise SchematicError(f"{first.name}: the NMOS pair's bulk is on {first.nets[3]}, not on vss")
    params = replace(pair.cell, kind=first.kind, width=first.finger, length=first.length, fingers=first.fingers)
    try:
        params.check()
    except ParameterError as error:
        raise SchematicError(f"{first.name} and {second.name} do not fit the pair primitive: {error}") from None
    if params != pair.cell:
        raise SchematicError(f"{first.name} and {second.name} ({describe(params)}) differ from the signed-off "
                             f"cell {pair.cell.name} ({describe(pair.cell)})")
    return params


def pair_nets(pair, found):
    """Net of each port of a pair instance, from its two record devices."""
    first, second = (found[name] for name in pair.sides)
    drain, gate, source, bulk = range(4)
    return {"inp": first.nets[gate], "inn": second.nets[gate], "outp": second.nets[drain],
            "outn": first.nets[drain], "tail": first.nets[source], pair.cell.rail: first.nets[bulk]}


def pair_line(pair, found):
    nets = pair_nets(pair, found)
    return f"{pair.instance} {' '.join(nets[port] for port in pair.cell.ports)} {pair.cell.name}"


def primitives(device_folder=DEVICE_FOLDER):
    """SPICE subcircuit of each pair cell, from its generator."""
    texts = {}
    for pair in PAIRS:
        if pair.cell.name not in texts:
            texts[pair.cell.name] = differential_pair.generate(pair.cell, device_folder=device_folder).spice
    return texts


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Probe:
    """A net split in two for a loop bench; DEVICES move to NET_probe and both become ports."""
    net: str
    devices: tuple

    @property
    def split(self):
        return f"{self.net}_probe"


def netlist(record, texts, source=RECORD, probe=None):
    found = sized(record)
    for pair in PAIRS:
        pair_params(pair, found)
    cells_used = list(dict.fromkeys(pair.cell.name for pair in PAIRS))
    for cell in cells_used:
        text = texts.get(cell)
        if not text or not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.MULTILINE | re.IGNORECASE):
            raise SchematicError(f"no subcircuit {cell} among the primitives' netlists")
        if re.search(r"\sm\s*=", text, re.IGNORECASE):
            raise SchematicError(f"the subcircuit {cell} carries a multiplier m=")

    name, ports, moved = NAME, list(PORTS), {}
    if probe is not None:
        kit_devices = {device for _, group in GROUPS for device in group}
        for device in probe.devices:
            if device not in kit_devices:
                raise SchematicError(f"probe: {device} is not a kit device of the gm-stage")
            if probe.net not in found[device].nets:
                raise SchematicError(f"probe: {device} has no terminal on {probe.net}")
        name, ports = f"{NAME}_probe", ports + [probe.net, probe.split]
        moved = {device: tuple(probe.split if net == probe.net else net for net in found[device].nets)
                 for device in probe.devices}

    lines = [f"* {name}: generated by {COMMAND} from {source}; do not edit", ""]
    for cell in cells_used:
        lines += [texts[cell].rstrip(), ""]
    lines += [f".subckt {name} {' '.join(ports)}", "* input pair and CMFB pairs"]
    lines += [pair_line(pair, found) for pair in PAIRS]
    for title, group in GROUPS:
        lines.append(f"* {title}")
        lines += [found[device].line(moved.get(device)) for device in group]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def write(record_path, out, device_folder=DEVICE_FOLDER, probe=None):
    text = netlist(load(record_path), primitives(device_folder), str(record_path), probe)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the gm-stage subcircuit from the sizing record.")
    parser.add_argument("--record", default=RECORD, help="sizing record (JSON)")
    parser.add_argument("--out", default=OUT, help="SPICE file to write")
    parser.add_argument("--devices", default=DEVICE_FOLDER, help="folder of the kit's device cells")
    args = parser.parse_args(argv)
    try:
        path = write(args.record, args.out, args.devices)
    except (SchematicError, ParameterError, devices.DeviceError, pdk.KitError) as error:
        print(f"ERROR {error}")
        return 1
    print(f"wrote {path}: {len(PAIRS)} pair instances, {sum(len(group) for _, group in GROUPS)} kit devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
