# ------------------------------------------------------------------------------
# switch_ron.py    switch on-resistance and reset residue by ngspice
# ------------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from .. import pdk, spice
from ..primitives import transmission_gate
from ..sizing import gmid

BENCHES = Path(__file__).resolve().parents[3] / "benches"
FOLDER = Path("build/switch/runs")

# ------------------------------------------------------------------------------
# Chosen sizes
# ------------------------------------------------------------------------------

# The NMOS carries most of the current near vcm, and its resistance falls from
# 0.13 um to 0.25 um (reverse short-channel effect), so every gate uses 0.25 um.
# Fingers are the widest the generator draws, because the extraction writes
# each finger as a device of its own.
RESET = transmission_gate.TransmissionGateParams(
    name="switch_pair_reset", nmos_width=60.0, pmos_width=60.0, length=0.25, fingers=3)

SHARE = transmission_gate.TransmissionGateParams(
    name="switch_pair_share", nmos_width=60.0, pmos_width=60.0, length=0.25, fingers=3)

INTEGRATE = transmission_gate.TransmissionGateParams(
    name="switch_pair_integrate", nmos_width=10.0, pmos_width=10.0, length=0.25, fingers=1)

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Corner:
    name: str
    library: str
    temp: float


# the sizing tables' corners, under the labels of the switch table
LABELS = {"tt_27": "tt", "ss_125": "ss", "ff_m40": "ff", "ss_m40": "ss_cold"}
CORNERS = tuple(Corner(LABELS[name], library, temp) for name, (library, temp) in gmid.CORNERS.items())
SIZING_CORNER = CORNERS[3]
TYPICAL = CORNERS[0]

VDD = 1.2
VCM = 0.6
SWING = 0.15            # reset starts from vcm +/- SWING
STEP = 0.01             # on-resistance test step across the switch
LOAD = 1.2e-12          # output capacitor per side
WINDOW = 1.3e-9         # reset phase, 2 ns slot less share and two gaps
EDGE = 50e-12
TIME_STEP = 1e-12
FREQUENCY = 1e6
RESIDUE_LIMIT = 0.02
RESIDUE_TARGET = 0.01   # sizing target, half the limit

# widths tried in the reset sweep, NMOS and PMOS alike, 4 um fingers
SWEEP_WIDTHS = (24.0, 28.0, 32.0, 36.0, 40.0, 44.0, 48.0)
SWEEP_FINGER = 4.0
SWEEP_LENGTHS = (0.13, 0.18, 0.25, 0.3, 0.4)
AGREEMENT = 1.4         # simulated against RC time constant, either way


class MeasureError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Output reading
# ------------------------------------------------------------------------------

def parse(text, names):
    """Values printed by ngspice as 'name = value', each exactly once and finite."""
    return spice.parse(text, names, error=MeasureError)


def worst(residues):
    """The side with the largest residue magnitude, as (side, value)."""
    if not residues:
        raise MeasureError("no residues to compare")
    side = max(sorted(residues), key=lambda key: abs(residues[key]))
    return side, residues[side]


def estimate(ron, load=LOAD, window=WINDOW, edge=EDGE):
    """Residue of a linear RC discharge over the window, counted from mid-edge."""
    if ron <= 0 or load <= 0:
        raise MeasureError(f"resistance {ron} and load {load} must be above zero")
    return math.exp(-(window - edge / 2) / (ron * load))


def time_constant_ratio(residue, ron, load=LOAD, window=WINDOW, edge=EDGE):
    """Time constant implied by a simulated residue, over the on-resistance times the load."""
    if not 0 < abs(residue) < 1:
        raise MeasureError(f"residue {residue} is not between 0 and 1, so it implies no time constant")
    if ron <= 0 or load <= 0:
        raise MeasureError(f"resistance {ron} and load {load} must be above zero")
    return -(window - edge / 2) / math.log(abs(residue)) / (ron * load)


SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def wiring(path, name, nets=("ap", "bp")):
    """Wiring capacitance on each of NETS in subcircuit NAME of an extracted netlist, in farads."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"extracted netlist {path} is missing")
    totals, inside, closed = {net: 0.0 for net in nets}, False, False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == name
            continue
        if words[0].lower() == ".ends" and inside:
            inside, closed = False, True
            continue
        if inside and words[0][0] in "cC":
            match = re.fullmatch(rf"({spice.NUMBER})([fpnum]?)", words[3]) if len(words) > 3 else None
            if not match:
                raise MeasureError(f"{path}: cannot read the capacitor {line.strip()!r}")
            value = float(match.group(1)) * SCALE[match.group(2)]
            for net in set(words[1:3]) & set(nets):
                totals[net] += value
    if not closed:
        raise MeasureError(f"{path}: subcircuit {name} not found or not closed")
    return totals


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def render(bench, **fields):
    return spice.render(BENCHES / bench, error=MeasureError, **fields)


def run(deck, params, folder):
    """Run the deck in FOLDER with the kit's .spiceinit beside it; return what ngspice printed."""
    output, code, _ = spice.run(deck, folder, params.kit, error=MeasureError)
    if code != 0:
        raise MeasureError(f"ngspice failed in {folder} ({code}):\n{output[-3000:]}")
    return output


def _fields(params, corner, folder, extracted=None):
    netlist = Path(folder) / "switch.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    if extracted is None:
        netlist.write_text(transmission_gate.spice(params))
    else:
        source = Path(extracted)
        if not source.is_file():
            raise MeasureError(f"extracted netlist {source} is missing")
        text = source.read_text()
        if not re.search(rf"^\.subckt\s+{re.escape(params.name)}\s", text, re.MULTILINE | re.IGNORECASE):
            raise MeasureError(f"{source} holds no subcircuit {params.name}")
        netlist.write_text(text)
    return {"cell": params.name, "corner": corner.library, "temp": f"{corner.temp:g}",
            "netlist": netlist.name, "vdd": f"{VDD:g}", "vcm": f"{VCM:g}"}


def on_resistance(params, corner, folder=FOLDER):
    """P-side resistance in ohms for a small step centred on vcm."""
    folder = Path(folder) / f"{params.name}_ron_{corner.name}"
    fields = _fields(params, corner, folder)
    deck = render("switch_ron.cir", **fields, high=f"{VCM + STEP / 2:g}", low=f"{VCM - STEP / 2:g}")
    value = parse(run(deck, params, folder), ["ron"])["ron"]
    if value <= 0:
        raise MeasureError(f"{params.name} at {corner.name}: on-resistance {value} is not positive")
    return value


def residue(params, corner=SIZING_CORNER, folder=FOLDER, extracted=None):
    """Residue of each side after the reset window, from vcm + SWING (p) and vcm - SWING (n)."""
    view = "extracted" if extracted else "reset"
    folder = Path(folder) / f"{params.name}_{view}_{corner.name}"
    fields = _fields(params, corner, folder, extracted)
    deck = render("switch_reset.cir", **fields, high=f"{VCM + SWING:g}", low=f"{VCM - SWING:g}",
                  load=f"{LOAD:g}", edge=f"{EDGE:g}", width=f"{WINDOW:g}", period=f"{4 * WINDOW:g}",
                  step=f"{TIME_STEP:g}", window=f"{WINDOW:g}")
    values = parse(run(deck, params, folder), ["r_p", "r_n"])
    return {"p": values["r_p"], "n": values["r_n"]}


def capacitance(params, corner=TYPICAL, folder=FOLDER):
    """Capacitance at each P-side terminal with the switch open, in farads."""
    folder = Path(folder) / f"{params.name}_cap_{corner.name}"
    fields = _fields(params, corner, folder)
    deck = render("switch_cap.cir", **fields, frequency=f"{FREQUENCY:g}")
    values = parse(run(deck, params, folder), ["c_a", "c_b"])
    for name, value in values.items():
        if value <= 0:
            raise MeasureError(f"{params.name}: {name} = {value} F is not positive")
    return values


def sweep(widths=SWEEP_WIDTHS, folder=FOLDER):
    """Worst residue at the sizing corner for each width, at the reset switch's length."""
    rows = []
    for width in widths:
        fingers = max(1, int(round(width / SWEEP_FINGER)))
        params = transmission_gate.TransmissionGateParams(
            f"switch_sweep_{width:g}".replace(".", "p"), nmos_width=width, pmos_width=width,
            length=RESET.length, fingers=fingers)
        side, value = worst(residue(params, SIZING_CORNER, folder))
        rows.append({"nmos_width": width, "pmos_width": width, "fingers": fingers, "side": side,
                     "residue": value})
    return rows


def length_sweep(lengths=SWEEP_LENGTHS, folder=FOLDER):
    """On-resistance of the reset switch's widths at the sizing corner for each gate length."""
    rows = []
    for length in lengths:
        params = replace(RESET, name=f"switch_length_{length:g}".replace(".", "p"), length=length)
        rows.append({"length": length, "ron": on_resistance(params, SIZING_CORNER, folder)})
    return rows


def smallest(rows, target=RESIDUE_TARGET):
    """The narrowest swept size whose residue magnitude meets the target."""
    passing = [row for row in rows if abs(row["residue"]) <= target]
    if not passing:
        raise MeasureError(f"no swept size leaves a residue within {target}")
    return min(passing, key=lambda row: row["nmos_width"])


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def measure(folder=FOLDER, extracted=None):
    figures = {"corners": [corner.name for corner in CORNERS], "cells": {}}
    for params in (RESET, INTEGRATE):
        figures["cells"][params.name] = {
            "nmos_width": params.nmos_width, "pmos_width": params.pmos_width,
            "length": params.length, "fingers": params.fingers,
            "ron": {corner.name: on_resistance(params, corner, folder) for corner in CORNERS},
        }
    reset = figures["cells"][RESET.name]
    residues = residue(RESET, SIZING_CORNER, folder)
    side, value = worst(residues)
    ron = reset["ron"][SIZING_CORNER.name]
    reset["residue"] = {"sides": residues, "worst_side": side, "worst": value, "estimate": estimate(ron),
                        "time_constant_ratio": time_constant_ratio(value, ron)}
    reset["capacitance"] = capacitance(RESET, TYPICAL, folder)
    if extracted:
        residues = residue(RESET, SIZING_CORNER, folder, extracted)
        side, value = worst(residues)
        reset["extracted_residue"] = {"netlist": str(extracted), "sides": residues, "worst_side": side,
                                      "worst": value}
        reset["wiring"] = wiring(extracted, RESET.name)
    return figures


def failures(figures):
    """Reasons the reset switch misses its residue limit or disagrees with its RC estimate."""
    found = []
    reset = figures["cells"][RESET.name]
    for key in ("residue", "extracted_residue"):
        if key in reset and abs(reset[key]["worst"]) > RESIDUE_LIMIT:
            found.append(f"{key.replace('_', ' ')} {reset[key]['worst']:.4f} is over the limit {RESIDUE_LIMIT}")
    ratio = reset["residue"]["time_constant_ratio"]
    if not 1 / AGREEMENT <= ratio <= AGREEMENT:
        found.append(f"the simulated time constant is {ratio:.2f} times the RC estimate, outside "
                     f"1/{AGREEMENT} to {AGREEMENT}")
    return found


def table(figures):
    names = figures["corners"]
    lines = [f"{'cell':<24}{'NMOS/PMOS um':>14}" + "".join(f"{name:>10}" for name in names)]
    for cell, row in figures["cells"].items():
        size = f"{row['nmos_width']:g}/{row['pmos_width']:g}"
        lines.append(f"{cell:<24}{size:>14}" + "".join(f"{row['ron'][name]:>10.1f}" for name in names))
    reset = figures["cells"][RESET.name]
    residues = reset["residue"]
    lines.append(f"on-resistance in ohms at {VCM} V, {VDD} V supply")
    lines.append(f"{RESET.name} residue at {SIZING_CORNER.name}: p {residues['sides']['p']:.4f}, "
                 f"n {residues['sides']['n']:.4f}, worst {residues['worst']:.4f} (limit {RESIDUE_LIMIT}), "
                 f"RC estimate {residues['estimate']:.4f}, time constant ratio "
                 f"{residues['time_constant_ratio']:.2f}")
    lines.append(f"{RESET.name} open-switch capacitance at {TYPICAL.name}: "
                 f"a {reset['capacitance']['c_a'] * 1e15:.2f} fF, b {reset['capacitance']['c_b'] * 1e15:.2f} fF")
    if "extracted_residue" in reset:
        extracted = reset["extracted_residue"]
        lines.append(f"{RESET.name} residue at {SIZING_CORNER.name} on {extracted['netlist']}: "
                     f"p {extracted['sides']['p']:.4f}, n {extracted['sides']['n']:.4f}")
        lines.append(f"{RESET.name} extracted wiring: a {reset['wiring']['ap'] * 1e15:.2f} fF, "
                     f"b {reset['wiring']['bp'] * 1e15:.2f} fF")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="On-resistance and reset residue of the switch pairs.")
    parser.add_argument("--sweep", action="store_true", help="also sweep the reset switch width")
    parser.add_argument("--extracted", help="also run the reset bench on this extracted reset switch netlist")
    parser.add_argument("--folder", default=str(FOLDER), help="run folders go here")
    parser.add_argument("--json", default="build/switch/switch_ron.json", help="write the figures here")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.folder, args.extracted)
        if args.sweep:
            rows = sweep(folder=args.folder)
            figures["sweep"] = {"rows": rows, "chosen": smallest(rows), "lengths": length_sweep(folder=args.folder)}
    except (MeasureError, pdk.KitError) as error:
        print(f"ERROR {error}")
        return 1
    print(table(figures))
    if args.sweep:
        for row in figures["sweep"]["rows"]:
            print(f"sweep NMOS {row['nmos_width']:g} um PMOS {row['pmos_width']:g} um: "
                  f"worst residue {row['residue']:.4f} ({row['side']})")
        print(f"smallest within {RESIDUE_TARGET}: NMOS {figures['sweep']['chosen']['nmos_width']:g} um")
        for row in figures["sweep"]["lengths"]:
            print(f"length {row['length']:g} um at {RESET.nmos_width:g}/{RESET.pmos_width:g} um: "
                  f"{row['ron']:.1f} ohms at {SIZING_CORNER.name}")
    Path(args.json).parent.mkdir(parents=True, exist_ok=True)
    Path(args.json).write_text(json.dumps(figures, indent=1, sort_keys=True) + "\n")
    missed = failures(figures)
    for reason in missed:
        print(f"FAIL {reason}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
