# ------------------------------------------------------------------------------
# node_capacitance.py    readout node, gm output node and share gain
# ------------------------------------------------------------------------------

import argparse
import json
import math
import sys
from pathlib import Path

from .. import devices, pdk, spice
from ..blocks import gm_stage as schematic
from ..primitives import ParameterError
from ..sizing import gmid, noise
from . import gm_stage_bench, group_capacitance, switch_ron

BENCHES = switch_ron.BENCHES
COMMAND = "python -m havsampler.measure.node_capacitance"
EXTRACTED = "build/extracted"
RECORD = "build/sizing/record.json"
FOLDER = "build/sizing/nodes"
FIGURES = "build/sizing/nodes.json"

# ------------------------------------------------------------------------------
# Cells and conditions
# ------------------------------------------------------------------------------

ARRAY = "cap_array_filter"
SWITCHES = {"integrate": switch_ron.INTEGRATE, "share": switch_ron.SHARE, "reset": switch_ron.RESET}

# switches of one side on each node; every capacitor carries one of each kind
READOUT = {"share": 3, "reset": 1}
OUTPUT = {"integrate": 3}
CAPACITOR = ("integrate", "share", "reset")

FREQUENCY = 10e6            # Hz, top of the passband, for the gm-stage output
HAND_CORNER = "tt_27"       # where the second methods run

# gm output: one triangle of RAMP on each output, after the operating point has settled
RAMP = 0.02                 # V
RAMP_START = 20e-9
RAMP_TIME = 20e-9           # s, each way
RAMP_STEP = 50e-12

# share: Cs1 and Cov start SHARE_STEP from vcm, the P side up and the N side down
SHARE_STEP = 0.05
SHARE_DELAY = 0.2e-9
SHARE_EDGE = 20e-12
SHARE_WIDTH = 2e-9
SHARE_SAMPLE = 2e-9         # s after the switches close
SHARE_TAIL = 0.1e-9         # run past the sample, which must lie inside the record
SHARE_TIME_STEP = 1e-12

# The kit's PSP parameters of sg13_lv_nmos and sg13_lv_pmos at the typical
# corner: bottom and STI junction capacitance with their built-in voltage and
# grading, and the overlap oxide and length (lov less the shrink of a drawn
# layout). A junction at vcm is reverse biased by 0.6 V in both devices.
EPSILON_OXIDE = 3.9 * 8.8541878e-12
JUNCTIONS = {
    "sg13_lv_nmos": {"bottom": 0.97636e-3, "sidewall": 2.5279e-11, "bottom_built_in": 0.70829,
                     "bottom_grading": 0.31309, "sidewall_built_in": 0.79368, "sidewall_grading": 0.27362,
                     "overlap_oxide": 2.2404e-9, "overlap": 29.423e-9 - 9e-9},
    "sg13_lv_pmos": {"bottom": 0.86306e-3, "sidewall": 3.1915e-11, "bottom_built_in": 0.7686,
                     "bottom_grading": 0.3618, "sidewall_built_in": 1.7036, "sidewall_grading": 0.2548,
                     "overlap_oxide": 1.9704e-9, "overlap": 25.254e-9 - 8.85e-9},
}
REVERSE = 0.6               # V across each junction at vcm

# second methods against the figures, as a fraction of the figure
HAND_AGREEMENT = 0.25       # readout node: junctions, overlap and wiring summed by hand
RAMP_AGREEMENT = 0.10       # gm output: triangle against AC
GAIN_AGREEMENT = 0.05       # share gain: charge balance of AC capacitances against the transient


class MeasureError(RuntimeError):
    pass


def _switch_corner(name):
    if name not in gmid.CORNERS:
        raise MeasureError(f"unknown corner {name!r}; the corners are {', '.join(gmid.CORNERS)}")
    mos, temp = gmid.CORNERS[name]
    return switch_ron.Corner(name, mos, temp)


def _stage_corner(name):
    for corner in gm_stage_bench.CORNERS:
        if corner.name == name:
            return corner
    raise MeasureError(f"unknown corner {name!r}; the corners are {', '.join(gmid.CORNERS)}")


def _netlist(folder, cell):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise MeasureError(f"{path}: no extracted netlist of {cell}; run signoff extract first")
    return path


def _positive(label, value):
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value <= 0:
        raise MeasureError(f"{label} is {value!r}; it must be a finite value above zero")
    return float(value)


# ------------------------------------------------------------------------------
# Hand sum
# ------------------------------------------------------------------------------

def junction(model, area, perimeter, reverse=REVERSE):
    """Bottom and sidewall junction capacitance of one source or drain, in F."""
    if model not in JUNCTIONS:
        raise MeasureError(f"no junction parameters for {model}")
    k = JUNCTIONS[model]
    bottom = k["bottom"] * area * (1 + reverse / k["bottom_built_in"]) ** -k["bottom_grading"]
    sidewall = k["sidewall"] * perimeter * (1 + reverse / k["sidewall_built_in"]) ** -k["sidewall_grading"]
    return bottom + sidewall


def overlap(model, width):
    """Gate overlap capacitance of one side of a device, in F."""
    if model not in JUNCTIONS:
        raise MeasureError(f"no overlap parameters for {model}")
    k = JUNCTIONS[model]
    return width * k["overlap"] * EPSILON_OXIDE / k["overlap_oxide"]


def hand_sum(path, cell, net):
    """Junctions, gate overlap and wiring on NET of an extracted cell, each in F.

    A device counts with each of its drain and source that lies on NET, with
    the area and perimeter the extraction gives it; a C element counts when
    one of its nodes is NET.
    """
    try:
        _, lines = spice.subckt(path, cell, MeasureError)
    except MeasureError as error:
        raise MeasureError(str(error)) from None
    parts = {"junction": 0.0, "overlap": 0.0, "wiring": 0.0}
    found = False
    for words in lines:
        kind = words[0][0].upper()
        if kind == "X":
            if len(words) < 6:
                raise MeasureError(f"{path}: a device line holds no model: {' '.join(words)!r}")
            drain, _, source, _, model = words[1:6]
            try:
                params = dict(word.split("=", 1) for word in words[6:])
            except ValueError:
                raise MeasureError(f"{path}: cannot read the parameters of {' '.join(words)!r}") from None
            for terminal, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                if terminal != net:
                    continue
                missing = [key for key in (area, perimeter, "w") if key not in params]
                if missing:
                    raise MeasureError(f"{path}: {words[0]} gives no {', '.join(missing)}")
                values = {key: spice.value(params[key], MeasureError, what=key) for key in (area, perimeter, "w")}
                parts["junction"] += junction(model, values[area], values[perimeter])
                parts["overlap"] += overlap(model, values["w"])
                found = True
        elif kind == "C":
            if len(words) != 4:
                raise MeasureError(f"{path}: a C line needs a name, two nodes and a value: {' '.join(words)!r}")
            if net in words[1:3] and words[1] != words[2]:
                parts["wiring"] += spice.value(words[3], MeasureError, what="capacitor value")
    if not found:
        raise MeasureError(f"{path}: no drain or source of {cell} lies on {net}")
    return parts


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def terminals(params, corner, folder, extracted):
    """Open-switch capacitance of terminals a and b, and which one faces the shared node."""
    try:
        values = switch_ron.capacitance(params, _switch_corner(corner), folder, extracted)
    except switch_ron.MeasureError as error:
        raise MeasureError(str(error)) from None
    node, other = facing(values["c_a"], values["c_b"])
    return {"a": values["c_a"], "b": values["c_b"], "node": node, "node_f": values[f"c_{node}"],
            "capacitor_f": values[f"c_{other}"]}


def facing(a, b):
    """(terminal on the shared node, terminal on the capacitor) of a switch.

    The larger terminal is counted on the readout and gm output nodes, so the
    budget holds whichever way the top joins a switch; a on a tie.
    """
    a, b = _positive("terminal a", a), _positive("terminal b", b)
    return ("a", "b") if a >= b else ("b", "a")


def closed(params, corner, folder, extracted):
    try:
        return switch_ron.on_capacitance(params, _switch_corner(corner), folder, extracted)
    except switch_ron.MeasureError as error:
        raise MeasureError(str(error)) from None


def array(netlist, corner, folder):
    """Mean capacitance of the array's groups at the corner's capacitor section, and their spread."""
    try:
        groups = group_capacitance.simulate(netlist, ARRAY, corner=gmid.CAPACITORS[corner],
                                            folder=Path(folder) / f"array_{corner}")
        spread = group_capacitance.spread(groups)
    except group_capacitance.MeasureError as error:
        raise MeasureError(str(error)) from None
    return sum(groups.values()) / len(groups), spread


def _stage_fields(corner, netlist, input_cm):
    return {**gm_stage_bench._fields(_stage_corner(corner), netlist, input_cm), "cell": schematic.NAME}


def _stage_run(deck, folder, netlist):
    try:
        output, _ = gm_stage_bench.run(deck, folder, netlist)
    except gm_stage_bench.MeasureError as error:
        raise MeasureError(str(error)) from None
    return output


def stage_output(netlist, corner, folder, input_cm, frequency=FREQUENCY):
    """Capacitance of each output of the gm-stage, both held at vcm and driven in opposite phase."""
    deck = spice.render(BENCHES / "gm_stage_cap.cir", error=MeasureError,
                        **_stage_fields(corner, netlist, input_cm), frequency=f"{frequency:g}")
    values = spice.parse(_stage_run(deck, Path(folder) / f"output_{corner}", netlist), ["c_p", "c_n"],
                         error=MeasureError)
    for name, value in values.items():
        _positive(f"{corner}: gm-stage output capacitance {name}", value)
    return values["c_p"], values["c_n"]


def stage_ramp(netlist, corner, folder, input_cm):
    """The same capacitance from the output current on a rising and a falling ramp."""
    top = RAMP_START + RAMP_TIME
    slope = RAMP / RAMP_TIME
    fields = _stage_fields(corner, netlist, input_cm)
    deck = spice.render(BENCHES / "gm_stage_ramp.cir", error=MeasureError, **fields,
                        start=f"{RAMP_START:g}", top=f"{top:g}", end=f"{top + RAMP_TIME:g}",
                        rising=f"{RAMP_START + RAMP_TIME / 2:g}", falling=f"{top + RAMP_TIME / 2:g}",
                        slope=f"{slope:g}", high=f"{gm_stage_bench.VCM + RAMP:g}",
                        low=f"{gm_stage_bench.VCM - RAMP:g}", time_step=f"{RAMP_STEP:g}")
    output = _stage_run(deck, Path(folder) / f"ramp_{corner}", netlist)
    values = spice.parse(output, ["c_p", "c_n"], error=MeasureError)
    for name, value in values.items():
        _positive(f"{corner}: ramp capacitance {name}", value)
    return values["c_p"], values["c_n"]


def switch_lines(orientation):
    """Instances of S4, S6, S5 and S10 of the share bench, each with its shared terminal on the readout node."""
    def instance(name, cell, far_p, far_n, gates):
        if orientation[cell] == "a":
            nets = f"rop {far_p} ron {far_n}"
        else:
            nets = f"{far_p} rop {far_n} ron"
        return f"X{name} {nets} {gates} vdd vss {SWITCHES[cell].name}"

    return "\n".join([
        instance("4", "share", "c1p", "c1n", "on off"),
        instance("6", "share", "covp", "covn", "on off"),
        instance("5", "share", "c2p", "c2n", "open shut"),
        instance("10", "reset", "vcm", "vcm", "open shut"),
    ])


def share_gain(share_netlist, reset_netlist, corner, capacitance, orientation, folder, load=noise.RECEIVER):
    """Differential readout voltage over the differential voltage of Cs1 and Cov after a share."""
    name = corner
    corner = _switch_corner(corner)
    folder = Path(folder) / f"share_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    files = []
    for path in (share_netlist, reset_netlist):
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"extracted netlist {path} is missing")
        files.append(path)
    deck = spice.render(BENCHES / "share_gain.cir", error=MeasureError,
                        share=SWITCHES["share"].name, reset=SWITCHES["reset"].name, corner=name,
                        mos=corner.library, temp=f"{corner.temp:g}", share_netlist=files[0].name,
                        reset_netlist=files[1].name, vdd=f"{switch_ron.VDD:g}", vcm=f"{switch_ron.VCM:g}",
                        capacitance=f"{capacitance:.6g}", load=f"{load:.6g}",
                        high=f"{switch_ron.VCM + SHARE_STEP:g}", low=f"{switch_ron.VCM - SHARE_STEP:g}",
                        delay=f"{SHARE_DELAY:g}", edge=f"{SHARE_EDGE:g}", width=f"{SHARE_WIDTH + SHARE_SAMPLE:g}",
                        period=f"{4 * (SHARE_WIDTH + SHARE_SAMPLE):g}",
                        stop=f"{SHARE_DELAY + SHARE_EDGE + SHARE_SAMPLE + SHARE_TAIL:g}",
                        sample=f"{SHARE_DELAY + SHARE_EDGE + SHARE_SAMPLE:g}", time_step=f"{SHARE_TIME_STEP:g}",
                        switches=switch_lines(orientation))
    output, code, _ = spice.run(deck, folder, files=files, error=MeasureError, clean=True)
    reason = gm_stage_bench.failure(output, code)
    if reason:
        raise MeasureError(f"ngspice failed in {folder} ({reason}):\n{output[-1500:]}")
    gain = spice.parse(output, ["gain"], error=MeasureError)["gain"]
    if not 0 < gain < 1:
        raise MeasureError(f"{name}: share gain {gain:.4g} lies outside 0 to 1")
    return gain


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def gain_formula(capacitance, capacitor_side, closed_share, readout_share, readout_reset, load=noise.RECEIVER):
    """Share gain by charge balance: Cs1 and Cov with their share switch's far side hold the charge;
    the two closed share switches, the open S5 and S10 and the receiver load take their part."""
    held = 2 * (capacitance + capacitor_side)
    return held / (2 * capacitance + 2 * closed_share + readout_share + readout_reset + load)


def agreement(label, figure, second, limit):
    """Relative gap of a second method to a figure; refused beyond LIMIT."""
    figure, second = _positive(f"{label} (figure)", figure), _positive(f"{label} (second method)", second)
    gap = (second - figure) / figure
    if abs(gap) > limit:
        raise MeasureError(f"{label}: the second method gives {second:.4g} against {figure:.4g}, "
                           f"{100 * gap:+.1f} %, outside +/-{100 * limit:g} %")
    return gap


def corner_nodes(extracted, record, corner, folder, plain):
    """Every drawn capacitance of one side at one corner, in F, and the share gain."""
    cells = {kind: _netlist(extracted, params.name) for kind, params in SWITCHES.items()}
    switch = {kind: terminals(SWITCHES[kind], corner, folder, cells[kind]) for kind in SWITCHES}
    group, spread = array(_netlist(extracted, ARRAY), corner, folder)
    input_cm, _ = gm_stage_bench.conditions(record)
    output_p, output_n = stage_output(plain, corner, folder, input_cm)

    capacitor_side = sum(switch[kind]["capacitor_f"] for kind in CAPACITOR)
    readout = sum(count * switch[kind]["node_f"] for kind, count in READOUT.items())
    output_switches = sum(count * switch[kind]["node_f"] for kind, count in OUTPUT.items())
    output = max(output_p, output_n)
    capacitance = group + capacitor_side
    orientation = {kind: switch[kind]["node"] for kind in ("share", "reset")}
    gain = share_gain(cells["share"], cells["reset"], corner, group, orientation, folder)
    closed_share = closed(SWITCHES["share"], corner, folder, cells["share"])
    formula = gain_formula(group, switch["share"]["capacitor_f"], closed_share, switch["share"]["node_f"],
                           switch["reset"]["node_f"])
    return {
        "array_f": group, "array_spread_pct": spread,
        "switches": {kind: {key: switch[kind][key] for key in ("a", "b", "node")} for kind in SWITCHES},
        "capacitor_switches_f": capacitor_side, "capacitance_f": capacitance,
        "readout_f": readout, "load_f": noise.RECEIVER,
        "output_f": {"voutp": output_p, "voutn": output_n}, "output_switches_f": output_switches,
        "cp_f": output + output_switches, "cp_ratio": (output + output_switches) / group,
        "closed_share_f": closed_share, "share_gain": gain, "share_gain_formula": formula,
    }


def second_methods(extracted, record, corner, folder, plain, nodes):
    """The readout node by hand, the gm output by a triangle and the share gain by charge balance."""
    share, reset = (_netlist(extracted, SWITCHES[kind].name) for kind in ("share", "reset"))
    by_hand = {}
    for kind, path in (("share", share), ("reset", reset)):
        net = f"{nodes['switches'][kind]['node']}p"
        by_hand[kind] = hand_sum(path, SWITCHES[kind].name, net)
    hand = sum(count * sum(by_hand[kind].values()) for kind, count in READOUT.items())
    input_cm, _ = gm_stage_bench.conditions(record)
    ramp_p, ramp_n = stage_ramp(plain, corner, folder, input_cm)
    ramp = max(ramp_p, ramp_n)
    output = max(nodes["output_f"].values())
    return {
        "corner": corner,
        "readout_hand_f": hand, "readout_hand_parts_f": by_hand,
        "readout_gap": agreement(f"{corner}: readout node", nodes["readout_f"], hand, HAND_AGREEMENT),
        "output_ramp_f": {"voutp": ramp_p, "voutn": ramp_n},
        "output_gap": agreement(f"{corner}: gm-stage output", output, ramp, RAMP_AGREEMENT),
        "share_gain_gap": agreement(f"{corner}: share gain", nodes["share_gain"], nodes["share_gain_formula"],
                                    GAIN_AGREEMENT),
    }


def measure(extracted=EXTRACTED, record_path=RECORD, folder=FOLDER, corners=tuple(gmid.CORNERS)):
    record = schematic.load(record_path)
    folder = Path(folder)
    stage = _netlist(extracted, schematic.NAME)
    try:
        plain, _, _ = gm_stage_bench.extracted_netlists(stage, record, folder / "stage")
    except gm_stage_bench.MeasureError as error:
        raise MeasureError(str(error)) from None
    figures = {"extracted": str(extracted), "record": str(record_path), "output_frequency_hz": FREQUENCY,
               "switch_frequency_hz": switch_ron.FREQUENCY,
               "corners": {}}
    for corner in corners:
        figures["corners"][corner] = corner_nodes(extracted, record, corner, folder, plain)
    if HAND_CORNER in figures["corners"]:
        figures["check"] = second_methods(extracted, record, HAND_CORNER, folder, plain,
                                          figures["corners"][HAND_CORNER])
    return figures


def table(figures):
    lines = [f"{'corner':8} {'array':>8} {'switches':>8} {'C':>8} {'readout':>8} {'output':>8} {'S1-S3':>8} "
             f"{'Cp':>8} {'Cp/Cs %':>8} {'S4 on':>8} {'gain':>7} {'formula':>7}"]
    for name, row in figures["corners"].items():
        lines.append(" ".join([
            f"{name:8}", *(f"{row[key] * 1e15:8.1f}" for key in ("array_f", "capacitor_switches_f", "capacitance_f",
                                                                 "readout_f")),
            f"{max(row['output_f'].values()) * 1e15:8.1f}", f"{row['output_switches_f'] * 1e15:8.1f}",
            f"{row['cp_f'] * 1e15:8.1f}", f"{100 * row['cp_ratio']:8.2f}", f"{row['closed_share_f'] * 1e15:8.1f}",
            f"{row['share_gain']:7.4f}", f"{row['share_gain_formula']:7.4f}"]))
    lines.append(f"capacitances in fF per side, switches at {figures['switch_frequency_hz'] / 1e6:g} MHz and the "
                 f"gm-stage at {figures['output_frequency_hz'] / 1e6:g} MHz: array group, capacitor side "
                 f"of its three switches, both; readout node {READOUT['share']} share and {READOUT['reset']} reset "
                 f"switches; gm-stage output and {OUTPUT['integrate']} integration switches; closed share switch")
    check = figures.get("check")
    if check:
        lines.append(f"{check['corner']}: readout node {figures['corners'][check['corner']]['readout_f'] * 1e15:.1f} fF, "
                     f"by hand {check['readout_hand_f'] * 1e15:.1f} fF ({100 * check['readout_gap']:+.1f} %); "
                     f"gm-stage output by triangle {max(check['output_ramp_f'].values()) * 1e15:.1f} fF "
                     f"({100 * check['output_gap']:+.1f} %); share gain by charge balance "
                     f"({100 * check['share_gain_gap']:+.1f} %)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Readout node, gm output node and share gain "
                                                               "from signoff's extraction of the cells.")
    parser.add_argument("--extracted", default=EXTRACTED, help="folder of the extracted cells")
    parser.add_argument("--record", default=RECORD, help="sizing record (JSON)")
    parser.add_argument("--folder", default=FOLDER, help="run folders go here")
    parser.add_argument("--json", default=FIGURES, help="write the figures here")
    parser.add_argument("--corners", nargs="*", choices=list(gmid.CORNERS), help="corners to run (default: all)")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.extracted, args.record, args.folder, tuple(args.corners or gmid.CORNERS))
    except (MeasureError, schematic.SchematicError, ParameterError, devices.DeviceError, pdk.KitError) as error:
        print(f"ERROR {error}")
        return 2
    print(table(figures))
    path = Path(args.json)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"generated": f"{COMMAND} {' '.join(argv or sys.argv[1:])}".strip(), **figures},
                               indent=1, sort_keys=True) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
