# ------------------------------------------------------------------------------
# driver_edge.py    switch gate edges of the drivers by ngspice
# ------------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import pdk, spice
from ..primitives import ParameterError, driver, transmission_gate
from ..sizing import gm_stage as sizing
from . import switch_ron

BENCHES = Path(__file__).resolve().parents[3] / "benches"
FOLDER = Path("build/driver/runs")
STDCELLS = Path("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

NMOS_RATIO = 0.5       # NMOS over PMOS width, both stages

# Every two-stage driver has this first stage, so that each kit gate of the
# clock generator drives the same load and the clock gaps follow from the
# netlist; it is the first stage of the reset driver at a taper of three.
FIRST_PMOS = 3.0
FIRST_NMOS = 1.5


def _fingers(width):
    return max(1, math.ceil(width / driver.MAX_FINGER_WIDTH - 1e-9))


def _stage(pmos_width, nmos_width):
    return driver.InverterStage(nmos_width=nmos_width, pmos_width=pmos_width,
                                nmos_fingers=_fingers(nmos_width), pmos_fingers=_fingers(pmos_width))


def sized(name, pmos_width, stages=2):
    """A driver with an output PMOS of PMOS_WIDTH um, each device in the fewest fingers allowed.

    A two-stage driver has the common first stage of FIRST_PMOS and FIRST_NMOS.
    """
    if stages not in (1, 2):
        raise ParameterError(f"{name}: stages = {stages!r}; a driver has one or two")
    nmos_width = pdk.snap(pmos_width * NMOS_RATIO)
    output = _stage(pdk.snap(pmos_width), nmos_width)
    if stages == 1:
        return driver.DriverParams(name, (output,)).check()
    return driver.DriverParams(name, (_stage(FIRST_PMOS, FIRST_NMOS), output)).check()


# output PMOS width of each driver, the smallest of the sweep that meets TARGET
INTEGRATE    = sized("driver_integrate", 2.0)
SHARE        = sized("driver_share", 24.0)
RESET        = sized("driver_reset", 9.0)
RESET_DOUBLE = sized("driver_reset_double", 17.0)

# ------------------------------------------------------------------------------
# Loads and conditions
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Load:
    name: str
    switch: transmission_gate.TransmissionGateParams
    count: int                  # switch pairs on each gate line
    driver: driver.DriverParams


LOADS = (
    Load("integrate",    switch_ron.INTEGRATE, 1, INTEGRATE),
    Load("share",        switch_ron.SHARE,     1, SHARE),
    Load("reset",        switch_ron.RESET,     1, RESET),
    Load("reset_double", switch_ron.RESET,     2, RESET_DOUBLE),
)

CORNER = switch_ron.SIZING_CORNER
VDD = switch_ron.VDD
VCM = switch_ron.VCM
LOW = 0.3               # NMOS conducts above, PMOS fully on below
HIGH = 0.9              # NMOS fully on above, PMOS conducts below
LIMIT = 100e-12         # off to on, every switch
TARGET = 80e-12         # sizing target, 20 % inside the limit
AGREEMENT = 1.4         # simulated edge against C dV / I, either way

EDGE = 20e-12           # ideal edge into the kit inverter
DELAY = 0.2e-9
WIDTH = 2e-9
PERIOD = 4.4e-9
STOP = 4.4e-9
TIME_STEP = 1e-12
FREQUENCY = 1e6         # own output capacitance

# output PMOS widths tried, each with the first stage and ratio of sized()
SWEEP_WIDTHS = (1.5, *(float(width) for width in range(2, 21)), 24.0, 30.0)

NAMES = ("on_rise", "off_fall", "on_fall", "off_rise", "on_delay", "off_delay", "c_on", "c_off", "i_up", "i_down",
         "c_own_up", "c_own_down")


class MeasureError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Output reading and picks
# ------------------------------------------------------------------------------

def parse(text, names=NAMES):
    """Values printed by ngspice, by print or by meas, each exactly once, finite and above zero."""
    values = spice.parse(text, names, error=MeasureError, trailing=True)
    for name, value in values.items():
        if value <= 0:
            raise MeasureError(f"ngspice printed {name} = {value:g}, which is not above zero")
    return values


def worst(values):
    """(key, value) of the longest time; refuses an empty or non-finite set."""
    try:
        return sizing.worst(values, lowest=False)
    except sizing.SizingError as error:
        raise MeasureError(str(error)) from None


def smallest(rows, target=TARGET):
    """The narrowest swept driver whose worst off-to-on edge meets the target."""
    passing = [row for row in rows if row["off_to_on"] <= target]
    if not passing:
        raise MeasureError(f"no swept driver gives an off-to-on edge within {target * 1e12:g} ps")
    return min(passing, key=lambda row: row["pmos_width"])


def figures(values):
    """Edges by gate line, their worst, and the hand estimate C dV / I of each off-to-on edge.

    C is the gate line's charge over the swing plus the driver's own output
    capacitance, and I the output stage's current at mid-swing.
    """
    swing = HIGH - LOW
    hand = {"on": (values["c_on"] + values["c_own_up"]) * swing / values["i_up"],
            "off": (values["c_off"] + values["c_own_down"]) * swing / values["i_down"]}
    off_to_on = {"on": values["on_rise"], "off": values["off_fall"]}
    line, value = worst(off_to_on)
    return {
        "off_to_on": off_to_on,
        "on_to_off": {"on": values["on_fall"], "off": values["off_rise"]},
        "delay": {"on": values["on_delay"], "off": values["off_delay"]},
        "capacitance": {"on": values["c_on"], "off": values["c_off"]},
        "own_capacitance": {"up": values["c_own_up"], "down": values["c_own_down"]},
        "current": {"up": values["i_up"], "down": values["i_down"]},
        "hand": hand,
        "ratio": {key: off_to_on[key] / hand[key] for key in hand},
        "worst": {"line": line, "off_to_on": value},
    }


def instances(path, name):
    """Device instances in subcircuit NAME of an extracted netlist."""
    count = sum(1 for words in spice.subckt(path, name, MeasureError)[1] if words[0][0] in "xXmM")
    if count == 0:
        raise MeasureError(f"{path}: subcircuit {name} holds no device")
    return count


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def render(bench, **fields):
    return spice.render(BENCHES / bench, error=MeasureError, **fields)


def run(deck, folder, kit=pdk.KIT):
    output, code, _ = spice.run(deck, folder, kit, error=MeasureError)
    if code != 0:
        raise MeasureError(f"ngspice failed in {folder} ({code}):\n{output[-3000:]}")
    return output


def stdcells(kit=pdk.KIT):
    try:
        path = pdk.kit_root(kit) / STDCELLS
    except pdk.KitError as error:
        raise MeasureError(str(error)) from None
    if not path.is_file():
        raise MeasureError(f"the kit's standard cell netlist {path} is missing")
    return path


def _driver_netlist(params, folder, extracted):
    path = Path(folder) / "driver.spice"
    if extracted is None:
        path.write_text(driver.spice(params))
        return path
    source = Path(extracted)
    if not source.is_file():
        raise MeasureError(f"extracted netlist {source} is missing")
    text = source.read_text()
    if not re.search(rf"^\.subckt\s+{re.escape(params.name)}\s", text, re.MULTILINE | re.IGNORECASE):
        raise MeasureError(f"{source} holds no subcircuit {params.name}")
    path.write_text(text)
    return path


def edges(load, params=None, corner=CORNER, folder=FOLDER, extracted=None):
    """Raw values of one driver on both gate lines of LOAD."""
    params = params or load.driver
    view = "extracted" if extracted else "schematic"
    folder = Path(folder) / f"{params.name}_{load.name}_{view}_{corner.name}"
    folder.mkdir(parents=True, exist_ok=True)
    driver_path = _driver_netlist(params, folder, extracted)
    switch_path = folder / "switch.spice"
    switch_path.write_text(transmission_gate.spice(load.switch))
    switches = "\n".join(f"Xs{index} vcm vcm vcm vcm on off vdd vss {load.switch.name}"
                         for index in range(1, load.count + 1))

    # The kit inverter and a two-stage driver invert once, so the phase starts
    # high to hold the on line low, and a high input pulls the output up.
    high, low = f"{VDD:g}", "0"
    start, end = (low, high) if params.inverting else (high, low)
    up, down = start, end
    deck = render("driver_edge.cir", cell=params.name, load=f"{load.count} x {load.switch.name}",
                  corner=corner.library, temp=f"{corner.temp:g}", stdcells=str(stdcells(params.kit)),
                  driver=driver_path.name, switch=switch_path.name, switches=switches,
                  vdd=f"{VDD:g}", vcm=f"{VCM:g}", mid=f"{VDD / 2:g}", low=f"{LOW:g}", high=f"{HIGH:g}",
                  phase_start=start, phase_end=end, up_level=up, down_level=down,
                  edge=f"{EDGE:g}", delay=f"{DELAY:g}", width=f"{WIDTH:g}", period=f"{PERIOD:g}",
                  step=f"{TIME_STEP:g}", stop=f"{STOP:g}", frequency=f"{FREQUENCY:g}")
    return parse(run(deck, folder, params.kit))


def sweep(loads=LOADS, widths=SWEEP_WIDTHS, folder=FOLDER, stages=2):
    """Worst off-to-on edge of each swept driver on each load."""
    rows = {}
    for load in loads:
        rows[load.name] = []
        for width in widths:
            params = sized(f"driver_sweep{stages}_{width:g}".replace(".", "p"), width, stages)
            result = figures(edges(load, params, CORNER, folder))
            rows[load.name].append({"pmos_width": width, "devices": params.device_count,
                                    "line": result["worst"]["line"], "off_to_on": result["worst"]["off_to_on"]})
    return rows


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _sizes(params):
    return [{"nmos_width": stage.nmos_width, "pmos_width": stage.pmos_width, "nmos_fingers": stage.nmos_fingers,
             "pmos_fingers": stage.pmos_fingers} for stage in params.stages]


def measure(folder=FOLDER, extracted=None, loads=LOADS):
    """Figures of every load's driver, and of its extraction when EXTRACTED names signoff's netlist folder."""
    report = {"corner": CORNER.name, "limit": LIMIT, "target": TARGET, "loads": {}}
    for load in loads:
        entry = {
            "cell": load.driver.name, "switch": load.switch.name, "switches": load.count,
            "length": load.driver.length, "stages": _sizes(load.driver), "devices": load.driver.device_count,
            "schematic": figures(edges(load, folder=folder)),
        }
        if extracted:
            path = Path(extracted) / f"{load.driver.name}.spice"
            entry["extracted"] = figures(edges(load, folder=folder, extracted=path))
            entry["extracted"]["netlist"] = str(path)
            entry["extracted"]["instances"] = instances(path, load.driver.name)
        report["loads"][load.name] = entry
    return report


def failures(report, limit=LIMIT, agreement=AGREEMENT):
    """Reasons a driver misses the edge limit or disagrees with its hand estimate."""
    found = []
    for name, entry in report["loads"].items():
        for view in ("schematic", "extracted"):
            if view not in entry:
                continue
            for line, value in entry[view]["off_to_on"].items():
                if value > limit:
                    found.append(f"{name} ({view}): off-to-on edge of the {line} line {value * 1e12:.1f} ps "
                                 f"is over the limit {limit * 1e12:g} ps")
            for line, ratio in entry[view]["ratio"].items():
                if not 1 / agreement <= ratio <= agreement:
                    found.append(f"{name} ({view}): the {line} line edge is {ratio:.2f} times C dV / I, outside "
                                 f"1/{agreement} to {agreement}")
    return found


def table(report):
    lines = [f"{'':<47}{'off to on':>16}{'on to off':>16}{'line C (fF)':>16}{'edge / CdV/I':>16}",
             f"{'load':<14}{'cell':<22}{'view':<11}" + f"{'on':>8}{'off':>8}" * 4]
    for name, entry in report["loads"].items():
        for view in ("schematic", "extracted"):
            if view not in entry:
                continue
            result = entry[view]
            columns = [f"{result[key][line] * 1e12:>8.1f}" for key in ("off_to_on", "on_to_off") for line in ("on", "off")]
            columns += [f"{result['capacitance'][line] * 1e15:>8.1f}" for line in ("on", "off")]
            columns += [f"{result['ratio'][line]:>8.2f}" for line in ("on", "off")]
            lines.append(f"{name:<14}{entry['cell']:<22}{view:<11}" + "".join(columns))
    lines.append(f"edges in ps between {LOW} V and {HIGH} V at {CORNER.name}, limit {LIMIT * 1e12:g} ps off to on")
    for entry in report["loads"].values():
        sizes = ", ".join(f"{stage['pmos_width']:g}/{stage['nmos_width']:g} um in "
                          f"{stage['pmos_fingers']}/{stage['nmos_fingers']} fingers" for stage in entry["stages"])
        schematic = entry["schematic"]
        text = (f"{entry['cell']}: PMOS/NMOS {sizes}; {schematic['current']['up'] * 1e3:.2f} mA up and "
                f"{schematic['current']['down'] * 1e3:.2f} mA down at mid-swing; delay "
                f"{schematic['delay']['on'] * 1e12:.0f} ps (on) and {schematic['delay']['off'] * 1e12:.0f} ps (off)")
        if "extracted" in entry:
            text += f"; {entry['extracted']['instances']} extracted devices"
        lines.append(text)
    return "\n".join(lines)


def sweep_lines(rows, used=None):
    lines = []
    for name, load_rows in rows.items():
        points = "  ".join(f"{row['pmos_width']:g}:{row['off_to_on'] * 1e12:.1f}" for row in load_rows)
        lines.append(f"{name} (output PMOS um: worst off-to-on ps) {points}")
        if used is None:
            best = min(load_rows, key=lambda row: row["off_to_on"])
            lines.append(f"fastest on {name}: {best['off_to_on'] * 1e12:.1f} ps at {best['pmos_width']:g} um")
            continue
        chosen = smallest(load_rows)["pmos_width"]
        note = "" if chosen == used[name] else f"; NOTE the cell uses {used[name]:g} um"
        lines.append(f"smallest within {TARGET * 1e12:g} ps on {name}: {chosen:g} um{note}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Switch gate edges of the drivers at ss, -40 C.")
    parser.add_argument("--sweep", action="store_true", help="also sweep the two-stage driver size on every load")
    parser.add_argument("--single", action="store_true", help="also sweep one-stage drivers on every load")
    parser.add_argument("--extracted", help="also run on the extracted drivers in this folder (signoff's netlists)")
    parser.add_argument("--folder", default=str(FOLDER), help="run folders go here")
    parser.add_argument("--json", default="build/driver/driver_edge.json", help="write the figures here")
    args = parser.parse_args(argv)

    used = {load.name: load.driver.stages[-1].pmos_width for load in LOADS}
    extra = []
    try:
        report = measure(args.folder, args.extracted)
        if args.sweep:
            report["sweep"] = sweep(folder=args.folder)
            extra += ["sweep of two-stage drivers"] + sweep_lines(report["sweep"], used)
        if args.single:
            report["single"] = sweep(folder=args.folder, stages=1)
            extra += ["sweep of one-stage drivers"] + sweep_lines(report["single"])
    except (MeasureError, ParameterError, pdk.KitError) as error:
        print(f"ERROR {error}")
        return 1
    print(table(report))
    for line in extra:
        print(line)

    Path(args.json).parent.mkdir(parents=True, exist_ok=True)
    Path(args.json).write_text(json.dumps(report, indent=1, sort_keys=True) + "\n")
    missed = failures(report)
    for reason in missed:
        print(f"FAIL {reason}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
