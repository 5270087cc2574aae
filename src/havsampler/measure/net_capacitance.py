# ------------------------------------------------------------------------------
# net_capacitance.py    wiring capacitance of each net, extracted netlist
# ------------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

from .. import spice
from ..blocks import clock_generator

SUPPLY_PINS = ("VDD", "VSS")


class MeasureError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def farads(text, where):
    """A capacitor value in F: a plain number or one with an a, f or p suffix."""
    try:
        return spice.value(text, MeasureError, suffixes="afp", what="capacitor value")
    except MeasureError as error:
        raise MeasureError(f"{where}: {error}") from None


def lines(path):
    """Lines of a SPICE file with continuation lines joined, each with its line number."""
    return spice.lines(Path(path).read_text(), MeasureError, str(path))


def read(path):
    """Capacitance of each node in F, summed over the C elements touching it, and the sum of all C elements.

    Both terminals of a C element count for their nodes. Refuses a missing
    file, a file without a C element and a C line that is not a name, two
    nodes and a value.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"extracted netlist {path} is missing")
    nets, total, count = {}, 0.0, 0
    for number, line in lines(path):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        where = f"{path}:{number}"
        if len(words) != 4:
            raise MeasureError(f"{where}: a C line needs a name, two nodes and a value: {line.strip()!r}")
        value = farads(words[3], where)
        for node in dict.fromkeys(words[1:3]):
            nets[node] = nets.get(node, 0.0) + value
        total += value
        count += 1
    if not count:
        raise MeasureError(f"{path} holds no C element")
    return nets, total, count


def signal_nets(netlist):
    """Nets of the cell pins of a structural Verilog netlist, the supplies left out."""
    try:
        parsed = clock_generator.parse_netlist(netlist)
    except clock_generator.CountError as error:
        raise MeasureError(str(error)) from None
    return sorted({net for instance in parsed.instances for pin, net in instance.pins.items()
                   if pin not in SUPPLY_PINS})


def measure(path, netlist=None):
    """Nets and their capacitance in F, largest first, and the sum of all C elements and their count.

    With NETLIST only its signal nets are given, and each must be in the
    extracted netlist.
    """
    nets, total, count = read(path)
    if netlist is not None:
        wanted = signal_nets(netlist)
        missing = [net for net in wanted if net not in nets]
        if missing:
            raise MeasureError(f"{path}: no C element touches the nets {', '.join(missing)} of {netlist}")
        nets = {net: nets[net] for net in wanted}
    return sorted(nets.items(), key=lambda item: (-item[1], item[0])), total, count


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring capacitance of each net of an extracted netlist.")
    parser.add_argument("extracted", help="extracted SPICE netlist")
    parser.add_argument("--netlist", help="structural Verilog netlist whose signal nets alone are listed")
    parser.add_argument("--top", type=int, help="list this many nets, the largest")
    parser.add_argument("--json", help="write the figures here")
    args = parser.parse_args(argv)
    try:
        nets, total, count = measure(args.extracted, args.netlist)
    except MeasureError as error:
        print(f"ERROR {error}")
        return 1
    shown = nets if args.top is None else nets[:args.top]
    print(f"{'net':<20} {'fF':>8}")
    for net, value in shown:
        print(f"{net:<20} {value * 1e15:8.2f}")
    print(f"{'all C elements':<20} {total * 1e15:8.2f}  ({count} elements)")
    if args.json:
        Path(args.json).write_text(json.dumps({"extracted": args.extracted, "netlist": args.netlist,
                                               "fF": {net: value * 1e15 for net, value in nets},
                                               "total_fF": total * 1e15, "elements": count}, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
