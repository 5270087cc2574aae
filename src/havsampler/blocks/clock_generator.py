# ------------------------------------------------------------------------------
# clock_generator.py    cell and transistor count of the clock generator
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


class CountError(ValueError):
    pass


@dataclass(frozen=True)
class Cell:
    transistors: int
    fingers: int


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

def read_netlist(path):
    """(cell, instance) of every instance in a one-module structural Verilog netlist."""
    path = Path(path)
    if not path.is_file():
        raise CountError(f"{path}: no such netlist")
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    modules = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.DOTALL)
    if len(modules) != 1:
        raise CountError(f"{path}: {len(modules)} modules, expected one")
    _, _, body = modules[0]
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
        cell, instance, _ = match.groups()
        if instance in names:
            raise CountError(f"{path}: instance {instance} appears twice")
        names.add(instance)
        found.append((cell, instance))
    if not found:
        raise CountError(f"{path}: no cell instance")
    return found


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
    args = parser.parse_args(argv)
    try:
        result = count(args.netlist, args.spice)
    except (CountError, pdk.KitError) as error:
        print(f"ERROR {error}")
        return 1
    print(table(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
