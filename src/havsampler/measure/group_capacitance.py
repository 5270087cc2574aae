# ------------------------------------------------------------------------------
# group_capacitance.py    capacitance of each array group by ngspice AC
# ------------------------------------------------------------------------------

import argparse
import json
import math
import sys
from pathlib import Path

from .. import pdk, spice

FREQUENCY = 1e6
CMIM_AREA = 1.5e-15        # F/um2, cmim_core CJ of the kit's typical library
CMIM_PERIMETER = 40e-18    # F/um, cmim_core CJSW


class MeasureError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def _number(text):
    return spice.value(text, MeasureError, suffixes="fpnum")


def read_subckt(path, name):
    """Ports and element lines of subcircuit NAME in a flat SPICE file."""
    return spice.subckt(path, name, MeasureError)


def hand_values(path, name, bottom="vss"):
    """Per group: cap_cmim by the model's area and perimeter terms plus every wiring capacitor on it."""
    ports, lines = read_subckt(path, name)
    groups = [port for port in ports if port != bottom]
    totals = {group: 0.0 for group in groups}
    for words in lines:
        kind = words[0][0].upper()
        if kind == "X" and "cap_cmim" in words:
            plus = words[1]
            params = dict(word.split("=", 1) for word in words if "=" in word)
            if "w" not in params or "l" not in params:
                raise MeasureError(f"cap_cmim without w and l: {' '.join(words)}")
            w, l = _number(params["w"]) * 1e6, _number(params["l"]) * 1e6
            if plus in totals and words[2] != plus:
                totals[plus] += CMIM_AREA * w * l + CMIM_PERIMETER * 2 * (w + l)
        elif kind == "C":
            if len(words) < 4:
                raise MeasureError(f"capacitor line too short: {' '.join(words)}")
            value = _number(words[3])
            for node in words[1:3]:
                if node in totals and words[1] != words[2]:
                    totals[node] += value
        elif kind in "XRLMDQ":
            raise MeasureError(f"unexpected element in an array netlist: {' '.join(words)}")
    return totals


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def _deck(netlist, name, ports, driven, corner):
    sources = [f"V{index} n_{port} 0 dc 0 ac {1 if port == driven else 0}" for index, port in enumerate(ports)]
    library = pdk.kit_root() / "libs.tech" / "ngspice" / "models" / "cornerCAP.lib"
    return "\n".join([
        f"* {name}: capacitance of {driven}",
        f".lib {library} {corner}",
        f".include {Path(netlist).resolve()}",
        f"X1 {' '.join('n_' + port for port in ports)} {name}",
        *sources,
        ".control",
        "set num_threads=1",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let c = -imag(i(v{ports.index(driven)})) / (2 * pi * {FREQUENCY:g})",
        "print c",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def simulate(netlist, name, bottom="vss", corner="cap_typ", folder="build/measure/group_capacitance"):
    """Per group, its total capacitance with every other port at AC ground."""
    ports, _ = read_subckt(netlist, name)
    results = {}
    for driven in ports:
        if driven == bottom:
            continue
        deck = _deck(netlist, name, ports, driven, corner)
        output, code, _ = spice.run(deck, Path(folder) / name / driven, error=MeasureError)
        if code != 0:
            raise MeasureError(f"ngspice failed for {driven}:\n{output[-1500:]}")
        results[driven] = spice.parse(output, ["c"], error=MeasureError)["c"]
    if not results:
        raise MeasureError(f"{name} has no port besides {bottom}")
    return results


def spread(values):
    """(largest - smallest) / mean of two or more groups, in percent."""
    if len(values) < 2:
        raise MeasureError(f"a spread needs at least two groups, not {len(values)}")
    for group, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise MeasureError(f"capacitance of {group} is {value!r}; every group must be finite and above zero")
    numbers = list(values.values())
    mean = sum(numbers) / len(numbers)
    return 100 * (max(numbers) - min(numbers)) / mean


def main(argv=None):
    parser = argparse.ArgumentParser(description="Capacitance of each group of an extracted capacitor array.")
    parser.add_argument("netlist")
    parser.add_argument("cell")
    parser.add_argument("--bottom", default="vss")
    parser.add_argument("--corner", default="cap_typ")
    parser.add_argument("--json", help="write the figures here")
    args = parser.parse_args(argv)
    try:
        simulated = simulate(args.netlist, args.cell, args.bottom, args.corner)
        hand = hand_values(args.netlist, args.cell, args.bottom)
        figure = spread(simulated)
    except MeasureError as error:
        print(f"ERROR {error}")
        return 1
    for group, value in simulated.items():
        print(f"{args.cell} {group:<8} {value * 1e15:9.2f} fF  (hand {hand[group] * 1e15:9.2f} fF)")
    print(f"{args.cell} spread {figure:.3f} %")
    if args.json:
        Path(args.json).write_text(json.dumps({"netlist": args.netlist, "corner": args.corner,
                                               "fF": {g: v * 1e15 for g, v in simulated.items()},
                                               "spread_pct": figure}, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
