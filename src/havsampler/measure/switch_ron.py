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
from ..primitives import ParameterError, transmission_gate
from ..sizing import gm_stage as sizing
from ..sizing import gmid, noise

BENCHES = Path(__file__).resolve().parents[3] / "benches"
FOLDER = Path("build/switch/runs")

# ------------------------------------------------------------------------------
# Chosen sizes
# ------------------------------------------------------------------------------

# The NMOS carries most of the current near vcm, and its resistance falls from
# 0.13 um to 0.25 um (reverse short-channel effect), so every gate uses 0.25 um.
# The extraction writes each finger as a device of its own, so the reset and
# integration switches use the fewest fingers the generator allows.
RESET = transmission_gate.TransmissionGateParams(
    name="switch_pair_reset", nmos_width=60.0, pmos_width=60.0, length=0.25, fingers=2)

# The share switch keeps 20 um fingers. The kit's PMOS model raises the
# threshold of wide fingers, and the PMOS carries the current at the top of the
# share range, so fewer and wider fingers miss the share limit by far (the
# finger sweep of --sweep).
SHARE = transmission_gate.TransmissionGateParams(
    name="switch_pair_share", nmos_width=160.0, pmos_width=160.0, length=0.25, fingers=8)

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
SWING = 0.15            # each capacitor lies within vcm +/- SWING
STEP = 0.01             # on-resistance test step across the switch
EDGE = 50e-12
TIME_STEP = 1e-12
FREQUENCY = 1e6
AGREEMENT = 1.4         # simulated against RC time constant, either way

# Cs of one group, 4 units of cap_array_filter at the capacitor corner that
# signoff pairs with ss (wcs)
UNITS = 4
LOAD = UNITS * noise.unit_capacitance(corner="wcs")

# Reset: the low half of clk at 55 % duty is 0.9 ns, less two gaps of 100 ps.
WINDOW = 0.7e-9
RESIDUE_LIMIT = 0.02
RESIDUE_TARGET = 0.01   # sizing target, half the limit

# Share: the shortest is the high half at 45 % duty less one gap. The difference
# between the two capacitors of a share decays with (R_S4 + R_S6) Cs / 2, which
# must be at most a fifth of it. The switches' own junctions slow the simulated
# decay by a further 12 to 22 %, so sizing holds the simulated figure to the
# limit as well.
SHARE_TIME = 0.8e-9
SHARE_LIMIT = SHARE_TIME / 5
LEVELS = tuple(round(VCM + SWING * step / 3, 4) for step in range(-3, 4))
SHARE_STEP = 0.01       # starting difference of the simulated share

# The difference of a share hardly loads the readout node, so this bench keeps
# the receiver load and 70 fF, where the drawn node holds more (make sizing).
# The simulated decay of the chosen share switch moves by 0.8 % from 570 fF to
# 1.34 pF.
READOUT = noise.RECEIVER + 70e-15

# sweeps, NMOS and PMOS alike: reset widths in the fewest fingers, share widths
# in the share switch's fingers, and the share width in fewer fingers
SWEEP_FINGER = transmission_gate.MAX_FINGER_WIDTH
RESET_SWEEP = (20.0, 40.0, 60.0, 80.0)
SHARE_SWEEP = (80.0, 100.0, 120.0, 140.0, 160.0)
SHARE_FINGER_SWEEP = (4, 5, 8)
SWEEP_LENGTHS = (0.13, 0.18, 0.25, 0.3, 0.4)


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
    totals = {net: 0.0 for net in nets}
    for words in spice.subckt(path, name, MeasureError)[1]:
        if words[0][0] in "cC":
            match = re.fullmatch(rf"({spice.NUMBER})([fpnum]?)", words[3]) if len(words) > 3 else None
            if not match:
                raise MeasureError(f"{path}: cannot read the capacitor {' '.join(words)!r}")
            value = float(match.group(1)) * SCALE[match.group(2)]
            for net in set(words[1:3]) & set(nets):
                totals[net] += value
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


def on_resistance(params, corner, folder=FOLDER, level=VCM):
    """P-side resistance in ohms for a small step centred on LEVEL."""
    folder = Path(folder) / f"{params.name}_ron_{corner.name}_{level * 1000:.0f}mv"
    fields = _fields(params, corner, folder)
    deck = render("switch_ron.cir", **fields, high=f"{level + STEP / 2:g}", low=f"{level - STEP / 2:g}")
    value = parse(run(deck, params, folder), ["ron"])["ron"]
    if value <= 0:
        raise MeasureError(f"{params.name} at {corner.name}, {level} V: on-resistance {value} is not positive")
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


def capacitance(params, corner=TYPICAL, folder=FOLDER, extracted=None):
    """Capacitance at each P-side terminal with the switch open, in farads."""
    view = "cap_extracted" if extracted else "cap"
    folder = Path(folder) / f"{params.name}_{view}_{corner.name}"
    fields = _fields(params, corner, folder, extracted)
    deck = render("switch_cap.cir", **fields, frequency=f"{FREQUENCY:g}")
    values = parse(run(deck, params, folder), ["c_a", "c_b"])
    for name, value in values.items():
        if value <= 0:
            raise MeasureError(f"{params.name}: {name} = {value} F is not positive")
    return values


def on_capacitance(params, corner=TYPICAL, folder=FOLDER, extracted=None):
    """Capacitance of the P side with the switch closed, both terminals driven together, in farads."""
    view = "on_extracted" if extracted else "on"
    folder = Path(folder) / f"{params.name}_{view}_{corner.name}"
    fields = _fields(params, corner, folder, extracted)
    deck = render("switch_cap_on.cir", **fields, frequency=f"{FREQUENCY:g}")
    value = parse(run(deck, params, folder), ["c_on"])["c_on"]
    if value <= 0:
        raise MeasureError(f"{params.name}: closed-switch capacitance {value} F is not positive")
    return value


# ------------------------------------------------------------------------------
# Share
# ------------------------------------------------------------------------------

def highest(resistances):
    """The level of the largest resistance, as (level, ohms); refuses an empty or non-finite set."""
    try:
        return sizing.worst(resistances, lowest=False)
    except sizing.SizingError as error:
        raise MeasureError(str(error)) from None


def share_time_constant(r4, r6, load=LOAD):
    """(R_S4 + R_S6) Cs / 2, the decay of the difference between the two capacitors of a share."""
    if r4 <= 0 or r6 <= 0 or load <= 0:
        raise MeasureError(f"resistances {r4}, {r6} and load {load} must be above zero")
    return (r4 + r6) * load / 2


def share_resistance(params, corner=SIZING_CORNER, folder=FOLDER, levels=LEVELS):
    """On-resistance at every level the capacitors of a share can hold."""
    return {level: on_resistance(params, corner, folder, level) for level in levels}


def simulated_share(params, level, corner=SIZING_CORNER, folder=FOLDER, extracted=None):
    """Time constant of the difference between two capacitors sharing through two switches at LEVEL."""
    view = "share_extracted" if extracted else "share"
    folder = Path(folder) / f"{params.name}_{view}_{corner.name}"
    fields = _fields(params, corner, folder, extracted)
    first, second = 0.8 * SHARE_STEP, 0.8 * SHARE_STEP / math.e
    deck = render("switch_share.cir", **fields, level=f"{level:g}", high=f"{level + SHARE_STEP / 2:g}",
                  low=f"{level - SHARE_STEP / 2:g}", load=f"{LOAD:g}", readout=f"{READOUT:g}",
                  edge=f"{EDGE:g}", width=f"{2 * SHARE_TIME:g}", period=f"{4 * SHARE_TIME:g}",
                  step=f"{TIME_STEP:g}", stop=f"{SHARE_TIME:g}", first=f"{first:.6g}", second=f"{second:.6g}")
    value = parse(run(deck, params, folder), ["tau"])["tau"]
    if value <= 0:
        raise MeasureError(f"{params.name} at {level} V: share time constant {value} is not positive")
    return value


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

def fewest_fingers(width, largest=SWEEP_FINGER):
    """The fewest fingers that split WIDTH into equal fingers on the grid, none wider than LARGEST."""
    least = max(1, math.ceil(width / largest - 1e-9))
    for fingers in range(least, int(width / transmission_gate.MIN_FINGER_WIDTH + 1e-9) + 1):
        if pdk.on_grid(width / fingers):
            return fingers
    raise MeasureError(f"swept width {width} um has no split into equal fingers on the {pdk.GRID} um grid "
                       f"between {transmission_gate.MIN_FINGER_WIDTH:g} and {largest:g} um")


def _swept(prefix, width, length, finger=None):
    """NMOS and PMOS of WIDTH um each, in fingers of FINGER um, or else in the fewest fingers."""
    if finger is None:
        fingers = fewest_fingers(width)
    else:
        fingers = int(round(width / finger))
        if fingers < 1 or abs(fingers * finger - width) > 1e-9:
            raise MeasureError(f"swept width {width} um is not a whole number of {finger:g} um fingers")
    params = transmission_gate.TransmissionGateParams(f"{prefix}_{width:g}_{fingers}".replace(".", "p"),
                                                      nmos_width=width, pmos_width=width, length=length,
                                                      fingers=fingers)
    try:
        return params.check()
    except ParameterError as error:
        raise MeasureError(str(error)) from None


def sweep(widths=RESET_SWEEP, folder=FOLDER):
    """Worst residue at the sizing corner for each width, at the reset switch's length."""
    rows = []
    for width in widths:
        params = _swept("switch_sweep", width, RESET.length)
        side, value = worst(residue(params, SIZING_CORNER, folder))
        rows.append({"nmos_width": width, "pmos_width": width, "fingers": params.fingers, "side": side,
                     "residue": value})
    return rows


def share_sweep(widths=SHARE_SWEEP, folder=FOLDER, counts=None):
    """Largest resistance over the levels and the share time constant of each swept size.

    WIDTHS are drawn in the share switch's fingers, or, with COUNTS, the share
    switch's width is drawn in each finger count.
    """
    finger = SHARE.finger_width("nmos")
    if counts is None:
        sizes = [(width, finger) for width in widths]
    else:
        sizes = [(SHARE.nmos_width, SHARE.nmos_width / count) for count in counts]
    rows = []
    for width, size in sizes:
        params = _swept("switch_share_sweep", width, SHARE.length, size)
        level, ron = highest(share_resistance(params, SIZING_CORNER, folder))
        rows.append({"nmos_width": width, "pmos_width": width, "fingers": params.fingers, "level": level,
                     "ron": ron, "time_constant": share_time_constant(ron, ron),
                     "simulated": simulated_share(params, level, SIZING_CORNER, folder)})
    return rows


def length_sweep(lengths=SWEEP_LENGTHS, folder=FOLDER):
    """On-resistance of the reset switch's widths at the sizing corner for each gate length."""
    rows = []
    for length in lengths:
        params = replace(RESET, name=f"switch_length_{length:g}".replace(".", "p"), length=length)
        rows.append({"length": length, "ron": on_resistance(params, SIZING_CORNER, folder)})
    return rows


def smallest(rows, target=RESIDUE_TARGET, key="residue"):
    """The narrowest swept size whose figure (its magnitude) meets the target."""
    passing = [row for row in rows if abs(row[key]) <= target]
    if not passing:
        raise MeasureError(f"no swept size leaves a {key.replace('_', ' ')} within {target:g}")
    return min(passing, key=lambda row: row["nmos_width"])


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _share(params, folder, extracted=None):
    resistances = share_resistance(params, SIZING_CORNER, folder)
    level, ron = highest(resistances)
    formula = share_time_constant(ron, ron)
    simulated = simulated_share(params, level, SIZING_CORNER, folder)
    figures = {"levels": resistances, "level": level, "ron": ron, "time_constant": formula,
               "simulated": simulated, "ratio": simulated / formula}
    if extracted:
        figures["extracted"] = {"netlist": str(extracted),
                                "simulated": simulated_share(params, level, SIZING_CORNER, folder, extracted)}
    return figures


def measure(folder=FOLDER, extracted=None, extracted_share=None):
    figures = {"corners": [corner.name for corner in CORNERS], "cells": {}}
    for params in (RESET, SHARE, INTEGRATE):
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
    share = figures["cells"][SHARE.name]
    share["share"] = _share(SHARE, folder, extracted_share)
    share["capacitance"] = capacitance(SHARE, TYPICAL, folder)
    return figures


def failures(figures):
    """Reasons a switch misses its limit or a simulation disagrees with its RC estimate."""
    found = []
    reset = figures["cells"][RESET.name]
    for key in ("residue", "extracted_residue"):
        if key in reset and abs(reset[key]["worst"]) > RESIDUE_LIMIT:
            found.append(f"{key.replace('_', ' ')} {reset[key]['worst']:.4f} is over the limit {RESIDUE_LIMIT}")
    ratio = reset["residue"]["time_constant_ratio"]
    if not 1 / AGREEMENT <= ratio <= AGREEMENT:
        found.append(f"the simulated reset time constant is {ratio:.2f} times the RC estimate, outside "
                     f"1/{AGREEMENT} to {AGREEMENT}")
    share = figures["cells"][SHARE.name]["share"]
    for label, value in (("share time constant", share["time_constant"]),
                         ("simulated share time constant", share["simulated"]),
                         ("extracted share time constant", share.get("extracted", {}).get("simulated"))):
        if value is not None and value > SHARE_LIMIT:
            found.append(f"{label} {value * 1e12:.1f} ps is over the limit {SHARE_LIMIT * 1e12:.1f} ps")
    if not 1 / AGREEMENT <= share["ratio"] <= AGREEMENT:
        found.append(f"the simulated share time constant is {share['ratio']:.2f} times (R_S4 + R_S6) Cs / 2, "
                     f"outside 1/{AGREEMENT} to {AGREEMENT}")
    return found


def table(figures):
    names = figures["corners"]
    lines = [f"{'cell':<24}{'NMOS/PMOS um':>14}{'fingers':>9}" + "".join(f"{name:>10}" for name in names)]
    for cell, row in figures["cells"].items():
        size = f"{row['nmos_width']:g}/{row['pmos_width']:g}"
        lines.append(f"{cell:<24}{size:>14}{row['fingers']:>9}"
                     + "".join(f"{row['ron'][name]:>10.1f}" for name in names))
    lines.append(f"on-resistance in ohms at {VCM} V, {VDD} V supply")
    reset = figures["cells"][RESET.name]
    residues = reset["residue"]
    lines.append(f"{RESET.name} residue after {WINDOW * 1e9:g} ns on {LOAD * 1e15:.1f} fF at {SIZING_CORNER.name}: "
                 f"p {residues['sides']['p']:.4f}, n {residues['sides']['n']:.4f}, worst {residues['worst']:.4f} "
                 f"(limit {RESIDUE_LIMIT}), RC estimate {residues['estimate']:.4f}, time constant ratio "
                 f"{residues['time_constant_ratio']:.2f}")
    for params in (RESET, SHARE):
        capacitances = figures["cells"][params.name]["capacitance"]
        lines.append(f"{params.name} open-switch capacitance at {TYPICAL.name}: "
                     f"a {capacitances['c_a'] * 1e15:.2f} fF, b {capacitances['c_b'] * 1e15:.2f} fF")
    if "extracted_residue" in reset:
        extracted = reset["extracted_residue"]
        lines.append(f"{RESET.name} residue at {SIZING_CORNER.name} on {extracted['netlist']}: "
                     f"p {extracted['sides']['p']:.4f}, n {extracted['sides']['n']:.4f}")
        lines.append(f"{RESET.name} extracted wiring: a {reset['wiring']['ap'] * 1e15:.2f} fF, "
                     f"b {reset['wiring']['bp'] * 1e15:.2f} fF")
    share = figures["cells"][SHARE.name]["share"]
    lines.append(f"{SHARE.name} on-resistance at {SIZING_CORNER.name}: "
                 + ", ".join(f"{level:g} V {value:.1f}" for level, value in sorted(share["levels"].items())))
    lines.append(f"{SHARE.name} share time constant at {share['level']:g} V: (R_S4 + R_S6) Cs / 2 = "
                 f"{share['time_constant'] * 1e12:.1f} ps (limit {SHARE_LIMIT * 1e12:.1f} ps), simulated "
                 f"{share['simulated'] * 1e12:.1f} ps, ratio {share['ratio']:.2f}")
    if "extracted" in share:
        lines.append(f"{SHARE.name} simulated share time constant on {share['extracted']['netlist']}: "
                     f"{share['extracted']['simulated'] * 1e12:.1f} ps")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="On-resistance, reset residue and share time constant "
                                                 "of the switch pairs.")
    parser.add_argument("--sweep", action="store_true", help="also sweep the reset and share switch widths")
    parser.add_argument("--extracted", help="also run the reset bench on this extracted reset switch netlist")
    parser.add_argument("--extracted-share", help="also run the share bench on this extracted share switch netlist")
    parser.add_argument("--folder", default=str(FOLDER), help="run folders go here")
    parser.add_argument("--json", default="build/switch/switch_ron.json", help="write the figures here")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.folder, args.extracted, args.extracted_share)
        if args.sweep:
            rows = sweep(folder=args.folder)
            shares = share_sweep(folder=args.folder)
            figures["sweep"] = {"rows": rows, "chosen": smallest(rows), "lengths": length_sweep(folder=args.folder),
                                "shares": shares, "share_chosen": smallest(shares, SHARE_LIMIT, "simulated"),
                                "share_fingers": share_sweep(folder=args.folder, counts=SHARE_FINGER_SWEEP)}
    except (MeasureError, pdk.KitError) as error:
        print(f"ERROR {error}")
        return 1
    print(table(figures))
    if args.sweep:
        for row in figures["sweep"]["rows"]:
            print(f"reset sweep {row['nmos_width']:g}/{row['pmos_width']:g} um in {row['fingers']} fingers: "
                  f"worst residue {row['residue']:.4f} ({row['side']})")
        print(f"smallest within {RESIDUE_TARGET}: {figures['sweep']['chosen']['nmos_width']:g} um")
        for row in figures["sweep"]["shares"]:
            print(f"share sweep {row['nmos_width']:g}/{row['pmos_width']:g} um in {row['fingers']} fingers: "
                  f"{row['ron']:.1f} ohms at {row['level']:g} V, time constant {row['time_constant'] * 1e12:.1f} ps, "
                  f"simulated {row['simulated'] * 1e12:.1f} ps")
        print(f"smallest within {SHARE_LIMIT * 1e12:.0f} ps: {figures['sweep']['share_chosen']['nmos_width']:g} um")
        for row in figures["sweep"]["share_fingers"]:
            print(f"share finger sweep {row['nmos_width']:g}/{row['pmos_width']:g} um in {row['fingers']} fingers: "
                  f"{row['ron']:.1f} ohms at {row['level']:g} V, time constant {row['time_constant'] * 1e12:.1f} ps, "
                  f"simulated {row['simulated'] * 1e12:.1f} ps")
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
