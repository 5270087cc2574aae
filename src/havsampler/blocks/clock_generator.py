# ------------------------------------------------------------------------------
# clock_generator.py    cell count and SPICE netlist of the clock generator
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import pdk

COMMAND = "python -m havsampler.blocks.clock_generator"
NETLIST = "rtl/clock_generator.v"
SPICE = Path("libs.ref") / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
OTHER_MODELS = ("dantenna", "dpantenna")
DECLARATION = re.compile(r"^(wire|input|output|inout|supply0|supply1)\b")
INSTANCE = re.compile(r"^(\w+)\s+(\w+)\s*\((.*)\)$", re.DOTALL)
PARAMETER = re.compile(r"^(\w+)=(\S+)$")
CONNECTION = re.compile(r"^\.(\w+)\s*\(\s*(\w*)\s*\)$")
SUPPLIES = {"VDD": "vddd", "VSS": "vss"}     # kit cell supply pin: the clock generator's net


class CountError(ValueError):
    pass


@dataclass(frozen=True)
class Cell:
    transistors: int
    fingers: int


@dataclass(frozen=True)
class Instance:
    cell: str
    name: str
    pins: dict              # kit cell pin: net


@dataclass(frozen=True)
class Netlist:
    module: str
    ports: tuple            # in the module's order
    instances: tuple


@dataclass(frozen=True)
class Count:
    cells: int
    transistors: int
    fingers: int
    by_cell: dict           # cell name: (instances, Cell)


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

def kit_spice():
    return pdk.kit_root() / SPICE


def read_spice(path):
    """Transistors and gate fingers of every subcircuit in a SPICE library."""
    path = Path(path)
    if not path.is_file():
        raise CountError(f"{path}: no such SPICE library")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+"):
            if not lines:
                raise CountError(f"{path}: a continuation line opens the file")
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    library, cell, devices = {}, None, []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if cell is not None:
                raise CountError(f"{path}: .subckt {words[1]} opens inside {cell}")
            cell, devices = words[1], []
        elif keyword == ".ends":
            if cell is None:
                raise CountError(f"{path}: .ends without .subckt near entry {number}")
            if cell in library:
                raise CountError(f"{path}: {cell} is defined twice")
            library[cell] = Cell(sum(m for m, _ in devices), sum(m * ng for m, ng in devices))
            cell = None
        elif cell is None:
            continue
        elif keyword.startswith("x"):
            model = next((word for word in words if word in MOS_MODELS + OTHER_MODELS), None)
            if model is None:
                raise CountError(f"{path}: {cell}: device {words[0]} has no known model")
            if model in MOS_MODELS:
                values = dict(match.groups() for word in words if (match := PARAMETER.match(word)))
                try:
                    multiplier, fingers = int(values.get("m", "1")), int(values.get("ng", "1"))
                except ValueError:
                    raise CountError(f"{path}: {cell}: device {words[0]} has a garbled m or ng") from None
                if multiplier < 1 or fingers < 1:
                    raise CountError(f"{path}: {cell}: device {words[0]} has m or ng below one")
                devices.append((multiplier, fingers))
        else:
            raise CountError(f"{path}: {cell}: line {words[0]!r} is not a device")
    if cell is not None:
        raise CountError(f"{path}: {cell} has no .ends")
    if not library:
        raise CountError(f"{path}: no subcircuit")
    return library


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def parse_netlist(path):
    """Module name, ports and instances (with their pin connections) of a one-module structural Verilog netlist."""
    path = Path(path)
    if not path.is_file():
        raise CountError(f"{path}: no such netlist")
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    modules = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.DOTALL)
    if len(modules) != 1:
        raise CountError(f"{path}: {len(modules)} modules, expected one")
    module, header, body = modules[0]
    ports = []
    for entry in header.split(","):
        words = entry.split()
        if not words:
            raise CountError(f"{path}: an empty entry in the port list of {module}")
        if not re.fullmatch(r"\w+", words[-1]):
            raise CountError(f"{path}: port {' '.join(words)!r} cannot be read")
        ports.append(words[-1])
    if len(set(ports)) != len(ports):
        raise CountError(f"{path}: a port of {module} is listed twice")
    statements = [" ".join(part.split()) for part in body.split(";")]
    if statements[-1]:
        raise CountError(f"{path}: {statements[-1][:40]!r} is not closed by a semicolon")

    found, names = [], set()
    for statement in statements[:-1]:
        if not statement or DECLARATION.match(statement):
            continue
        match = INSTANCE.match(statement)
        if not match:
            raise CountError(f"{path}: {statement[:60]!r} is neither a declaration nor a cell instance")
        cell, instance, connections = match.groups()
        if instance in names:
            raise CountError(f"{path}: instance {instance} appears twice")
        names.add(instance)
        pins = {}
        for entry in connections.split(","):
            connection = CONNECTION.match(entry.strip())
            if not connection or not connection.group(2):
                raise CountError(f"{path}: {instance}: connection {entry.strip()!r} is not .PIN(net)")
            pin, net = connection.groups()
            if pin in pins:
                raise CountError(f"{path}: {instance}: pin {pin} is connected twice")
            pins[pin] = net
        found.append(Instance(cell, instance, pins))
    if not found:
        raise CountError(f"{path}: no cell instance")
    return Netlist(module, tuple(ports), tuple(found))


def read_netlist(path):
    """(cell, instance) of every instance in a one-module structural Verilog netlist."""
    return [(instance.cell, instance.name) for instance in parse_netlist(path).instances]


def count(netlist=NETLIST, spice=None):
    library = read_spice(spice if spice is not None else kit_spice())
    by_cell = {}
    for cell, instance in read_netlist(netlist):
        if cell not in library:
            raise CountError(f"{instance}: cell {cell} is not in the kit's SPICE library")
        used, _ = by_cell.get(cell, (0, library[cell]))
        by_cell[cell] = (used + 1, library[cell])
    return Count(cells=sum(used for used, _ in by_cell.values()),
                 transistors=sum(used * cell.transistors for used, cell in by_cell.values()),
                 fingers=sum(used * cell.fingers for used, cell in by_cell.values()),
                 by_cell=dict(sorted(by_cell.items())))


# ------------------------------------------------------------------------------
# SPICE netlist
# ------------------------------------------------------------------------------

def spice_ports(path):
    """Cell pins of every subcircuit in a SPICE library, in their order."""
    path = Path(path)
    if not path.is_file():
        raise CountError(f"{path}: no such SPICE library")
    ports = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)$", path.read_text(), re.MULTILINE | re.IGNORECASE):
        ports[match.group(1)] = match.group(2).split()
    return ports


def subcircuits(path, names):
    """The text of subcircuits NAMES of a SPICE library, continuation lines kept."""
    path = Path(path)
    text = path.read_text()
    blocks = []
    for name in names:
        match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*$", text,
                          re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise CountError(f"{path}: no subcircuit {name}")
        blocks.append(match.group(0))
    return blocks


def spice(netlist=NETLIST, library=None, cells=True):
    """SPICE subcircuit of the clock generator: the kit cells as subcircuit instances on vddd and vss.

    The ports are the module's, then vddd and vss. With CELLS, the kit's
    subcircuits of the cells used are written after it, read from the kit.
    """
    library = Path(library) if library is not None else kit_spice()
    parsed = parse_netlist(netlist)
    pins = spice_ports(library)
    for port in ("vddd", "vss"):
        if port in parsed.ports:
            raise CountError(f"{netlist}: port {port} is the clock generator's supply and cannot be a module port")
    lines = [f"* {parsed.module}: sg13g2_stdcell cells of {Path(netlist).name} on vddd and vss",
             f"* generated by {COMMAND} from {Path(netlist).name} and the kit's stdcell SPICE library",
             f".subckt {parsed.module} {' '.join(parsed.ports)} vddd vss"]
    for instance in parsed.instances:
        if instance.cell not in pins:
            raise CountError(f"{instance.name}: cell {instance.cell} is not in the kit's SPICE library")
        nets = []
        for pin in pins[instance.cell]:
            if pin in SUPPLIES:
                nets.append(SUPPLIES[pin])
            elif pin in instance.pins:
                nets.append(instance.pins[pin])
            else:
                raise CountError(f"{instance.name}: pin {pin} of {instance.cell} is not connected")
        extra = sorted(set(instance.pins) - set(pins[instance.cell]))
        if extra:
            raise CountError(f"{instance.name}: {instance.cell} has no pin {', '.join(extra)}")
        lines.append(f"X{instance.name} {' '.join(nets)} {instance.cell}")
    lines.append(f".ends {parsed.module}")
    text = "\n".join(lines) + "\n"
    if cells:
        used = sorted({instance.cell for instance in parsed.instances})
        text += "\n* kit cells, read from the kit's stdcell SPICE library at build time\n"
        text += "\n\n".join(subcircuits(library, used)) + "\n"
    return text


def table(result):
    lines = [f"{'Cell':<18}{'Instances':>10}{'Transistors':>13}{'Fingers':>9}"]
    for name, (used, cell) in result.by_cell.items():
        lines.append(f"{name:<18}{used:>10}{used * cell.transistors:>13}{used * cell.fingers:>9}")
    lines.append(f"{'total':<18}{result.cells:>10}{result.transistors:>13}{result.fingers:>9}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Count the cells and transistors of a cell netlist.")
    parser.add_argument("netlist", nargs="?", default=NETLIST, help="structural Verilog of kit cells")
    parser.add_argument("--spice", help="the kit's stdcell SPICE library (default: under PDK_ROOT)")
    parser.add_argument("--write", help="also write the SPICE subcircuit with the kit's cells to this file")
    args = parser.parse_args(argv)
    try:
        result = count(args.netlist, args.spice)
        if args.write:
            Path(args.write).parent.mkdir(parents=True, exist_ok=True)
            Path(args.write).write_text(spice(args.netlist, args.spice))
    except (CountError, pdk.KitError) as error:
        print(f"ERROR {error}")
        return 1
    print(table(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
