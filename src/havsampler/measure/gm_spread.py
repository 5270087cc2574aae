# ------------------------------------------------------------------------------
# gm_spread.py    gm-stage Gm and current against ibias over corners
# ------------------------------------------------------------------------------

import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from .. import devices, pdk, spice
from ..blocks import gm_stage as schematic
from ..primitives import ParameterError
from ..sizing import gm_stage as sizing
from . import gm_stage_bench as bench

BENCHES = bench.BENCHES
COMMAND = "python -m havsampler.measure.gm_spread"
RECORD = "build/sizing/record.json"
FOLDER = "build/gm_spread/runs"
FIGURES = "build/figures/gm_spread.json"
DEVICE_FOLDER = "build/devices"

# ------------------------------------------------------------------------------
# Limits and search
# ------------------------------------------------------------------------------

TARGETS = sizing.Targets()
GM_LOW = TARGETS.gm_low * 1e3               # mS
GM_HIGH = TARGETS.gm_high * 1e3
CURRENT_MAX = TARGETS.current_max * 1e6     # uA, everything from vdda
CENTRE = 0.6                                # mS, aim of the tracking law

BRACKET = (2.0, 20.0)       # uA of ibias
STEPS = 12                  # halvings, 4.4 nA left of the bracket
SPAN = 0.002                # V, Gm is the central difference at zero as in the DC bench
STEP = 0.001
WORKERS = 2
AGREEMENT = 0.005           # largest gap to the sizing record's stage check at the nominal ibias

REFERENCE = "gm_spread_reference"
SECTIONS = ("res_typ", "res_wcs", "res_bcs")


class SpreadError(bench.MeasureError):
    pass


class BracketError(SpreadError):
    """The bracket does not hold the target; the readings at its ends are kept."""

    def __init__(self, message, at_low, at_high):
        super().__init__(message)
        self.at_low, self.at_high = at_low, at_high


def section(corner):
    """cornerRES.lib section paired with the corner, as its capacitor section is."""
    return "res_" + corner.cap.removeprefix("cap_")


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Root:
    low: float          # last argument read below the target
    high: float         # last argument read at or above it
    at_low: float
    at_high: float

    @property
    def middle(self):
        return (self.low + self.high) / 2


def _finite(value, label):
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpreadError(f"{label} {value!r} is not a finite number")
    return float(value)


def bisect(function, low, high, target, steps=STEPS):
    """Halve [LOW, HIGH] STEPS times around the argument where FUNCTION rises through TARGET.

    Every reading must lie between the readings at the ends of the bracket it splits, so a
    reading that falls or jumps is refused rather than followed.
    """
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise SpreadError(f"{steps!r} steps: a whole number of at least one is needed")
    low, high = _finite(low, "bracket low end"), _finite(high, "bracket high end")
    target = _finite(target, "target")
    if not low < high:
        raise SpreadError(f"bracket {low:.6g} to {high:.6g} is empty")
    at_low = _finite(function(low), f"reading at {low:.6g}")
    at_high = _finite(function(high), f"reading at {high:.6g}")
    if not at_low < at_high:
        raise SpreadError(f"the reading goes from {at_low:.6g} to {at_high:.6g} over the bracket, so it does not rise")
    if target < at_low:
        raise BracketError(f"both ends read above {target:.6g} ({at_low:.6g} at {low:.6g})", at_low, at_high)
    if target > at_high:
        raise BracketError(f"both ends read below {target:.6g} ({at_high:.6g} at {high:.6g})", at_low, at_high)

    for _ in range(steps):
        middle = (low + high) / 2
        value = _finite(function(middle), f"reading at {middle:.6g}")
        if not at_low <= value <= at_high:
            raise SpreadError(f"the reading {value:.6g} at {middle:.6g} lies outside {at_low:.6g} to {at_high:.6g} "
                              f"read at {low:.6g} and {high:.6g}, so it does not rise monotonically")
        if value < target:
            low, at_low = middle, value
        else:
            high, at_high = middle, value
    return Root(low, high, at_low, at_high)


# ------------------------------------------------------------------------------
# Readings and verdicts
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    ibias_ua: float         # into the ibias port
    gm_ms: float
    supply_ua: float        # from vdda, the reference's branches included
    reference_ua: float     # the reference's own branches


def read_point(output, folder, ibias_ua=None):
    """Point of one run from its printed values and its transfer file; IBIAS_UA is the current set, if fixed."""
    values = spice.parse(output, ["supply", "bias", "reference"], error=SpreadError)
    data = bench.columns(Path(folder) / "transfer.txt", ["v-sweep", "iout"])
    gm = bench.transconductance(data["v-sweep"], data["iout"])
    bias, supply, reference = (values[name] * 1e6 for name in ("bias", "supply", "reference"))
    if not bias > 0:
        raise SpreadError(f"{bias:.4g} uA reaches the ibias port, so the stage is not biased")
    if ibias_ua is not None and abs(bias - ibias_ua) > 1e-6 * ibias_ua:
        raise SpreadError(f"the bench sank {bias:.6g} uA from ibias, not the {ibias_ua:.6g} uA set")
    if reference < 0:
        raise SpreadError(f"the reference draws {reference:.4g} uA from vdda, which is negative")
    if not supply > bias + reference:
        raise SpreadError(f"supply {supply:.4g} uA does not exceed the bias and reference currents")
    return Point(bias, gm * 1e3, supply, reference)


def judge(readings, gm_low=GM_LOW, gm_high=GM_HIGH, current_max=CURRENT_MAX):
    """Whether every corner lies in the Gm range within the current budget, with the worst corners."""
    if not readings:
        raise SpreadError("no corners to judge")
    for name, point in readings.items():
        if not isinstance(point, Point):
            raise SpreadError(f"{name}: no reading")
    gm = {name: point.gm_ms for name, point in readings.items()}
    supply = {name: point.supply_ua for name, point in readings.items()}
    least, greatest = bench.worst(gm, lowest=True), bench.worst(gm, lowest=False)
    most = bench.worst(supply, lowest=False)
    if not least[1] > 0:
        raise SpreadError(f"Gm {least[1]:.4g} mS at {least[0]} is not positive")
    reasons = []
    if least[1] < gm_low:
        reasons.append(f"Gm {least[1]:.4f} mS at {least[0]} is under {gm_low:g} mS")
    if greatest[1] > gm_high:
        reasons.append(f"Gm {greatest[1]:.4f} mS at {greatest[0]} is over {gm_high:g} mS")
    if most[1] > current_max:
        reasons.append(f"supply {most[1]:.1f} uA at {most[0]} is over {current_max:g} uA")
    return {"meets": not reasons, "reasons": reasons, "least_gm": list(least), "greatest_gm": list(greatest),
            "greatest_supply": list(most), "spread": greatest[1] / least[1]}


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def fixed_lines(ibias_ua):
    return f"Isink sink 0 {ibias_ua * 1e-6!r}"


def reference_lines():
    return "\n".join([f".include {REFERENCE}.cir", "Vref refsupply vdda 0",
                      f"Xref sink refsupply vss {REFERENCE}"])


def deck(corner, netlist, input_cm, bias, title, reference="0", resistor=None):
    return spice.render(BENCHES / "gm_spread.cir", error=SpreadError, cell=schematic.NAME, corner=corner.name,
                        bias_title=title, mos=corner.mos, res=resistor or section(corner),
                        netlist=Path(netlist).name, temp=f"{corner.temp:g}", vdd=f"{bench.VDD:g}",
                        vcm=f"{bench.VCM:g}", input_cm=f"{input_cm:g}", seed=str(bench.SEED), bias=bias,
                        reference=reference, span=f"{SPAN:g}", step=f"{STEP:g}")


def simulate(text, folder, files, kit=pdk.KIT):
    output, code, _ = spice.run(text, folder, kit, files=files, error=SpreadError, clean=True)
    reason = bench.failure(output, code)
    if reason:
        raise SpreadError(f"ngspice failed in {folder} ({reason}):\n{output[-1500:]}")
    return output


class Sweep:
    """Readings of one corner at fixed ibias, each ibias run once in the corner's own folder."""

    def __init__(self, corner, netlist, folder, input_cm, kit=pdk.KIT):
        self.corner, self.netlist, self.folder = corner, Path(netlist), Path(folder)
        self.input_cm, self.kit = input_cm, kit
        self.points = {}

    def point(self, ibias_ua):
        ibias_ua = float(ibias_ua)
        if ibias_ua not in self.points:
            text = deck(self.corner, self.netlist, self.input_cm, fixed_lines(ibias_ua),
                        f"ibias {ibias_ua:.6g} uA")
            output = simulate(text, self.folder, [self.netlist], self.kit)
            self.points[ibias_ua] = read_point(output, self.folder, ibias_ua)
        return self.points[ibias_ua]

    def solve(self, figure, target, bracket=BRACKET, steps=STEPS):
        return bisect(lambda ibias: getattr(self.point(ibias), figure), *bracket, target, steps)


def reference_point(corner, netlist, folder, input_cm, resistor, kit=pdk.KIT):
    files = [Path(netlist), BENCHES / f"{REFERENCE}.cir"]
    text = deck(corner, netlist, input_cm, reference_lines(), f"{REFERENCE} on {resistor}", "-i(vref)", resistor)
    return read_point(simulate(text, folder, files, kit), folder)


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

def window(sweep):
    """Arguments found for the Gm limits, the centre and the current budget, each with its reading.

    Every ibias given lies on the side of its limit that meets it.
    """
    found = {}
    for label, figure, target, meeting in (("gm_low", "gm_ms", GM_LOW, "high"), ("centre", "gm_ms", CENTRE, "high"),
                                           ("gm_high", "gm_ms", GM_HIGH, "low"),
                                           ("budget", "supply_ua", CURRENT_MAX, "low")):
        try:
            root = sweep.solve(figure, target)
        except BracketError as error:
            # Gm can stay under 0.7 mS at any current the bracket holds; the window is then open above
            if label != "gm_high" or error.at_high >= target:
                raise SpreadError(f"{sweep.corner.name}, {label}: {error}") from None
            top = sweep.point(BRACKET[1])
            found[label] = {"reached": False, "ibias_ua": BRACKET[1], "point": asdict(top)}
            continue
        ibias = getattr(root, meeting)
        found[label] = {"reached": True, "ibias_ua": ibias, "middle_ua": root.middle,
                        "point": asdict(sweep.point(ibias))}
    return found


def agreement(record, sweeps):
    """Readings at the nominal ibias against the sizing record's stage check, which runs the same stage."""
    rows = {}
    for name, sweep in sweeps.items():
        try:
            check = record["corners"][name]["simulated"]
            pairs = {"gm_ms": check["gm_ms"], "supply_ua": check["supply_ua"]}
        except (KeyError, TypeError) as error:
            raise SpreadError(f"{name}: the sizing record has no stage check figure {error}") from None
        point = asdict(sweep.point(bench.IBIAS * 1e6))
        rows[name] = {figure: {"record": expected, "study": point[figure], "gap": bench.gap(expected, point[figure])}
                      for figure, expected in pairs.items()}
        for figure, row in rows[name].items():
            if abs(row["gap"]) > AGREEMENT:
                raise SpreadError(f"{name}: {figure} {row['study']:.6g} at the nominal ibias is "
                                  f"{100 * row['gap']:+.2f} % from the record's {row['record']:.6g}, outside "
                                  f"+/-{100 * AGREEMENT:g} %, so the study bench does not run the recorded stage")
    return rows


def fixed_verdict(sweeps, windows):
    """The least ibias that meets the low Gm end at every corner, read at every corner."""
    lows = {name: found["gm_low"]["ibias_ua"] for name, found in windows.items()}
    highs = {name: found["gm_high"]["ibias_ua"] for name, found in windows.items() if found["gm_high"]["reached"]}
    need = bench.worst(lows, lowest=False)
    allowed = bench.worst(highs, lowest=True) if highs else (None, BRACKET[1])
    readings = {name: sweeps[name].point(need[1]) for name in sweeps}
    return {"ibias_ua": need[1], "needed_by": need[0], "high_end_ua": allowed[1], "high_end_by": allowed[0],
            "open_ua": allowed[1] - need[1], "points": {name: asdict(point) for name, point in readings.items()},
            **judge(readings)}


def law_verdict(windows, label):
    readings = {name: Point(**found[label]["point"]) for name, found in windows.items()}
    return judge(readings)


def study(record_path=RECORD, folder=FOLDER, corners=bench.CORNERS, device_folder=DEVICE_FOLDER,
          workers=WORKERS, kit=pdk.KIT):
    started = time.monotonic()
    folder = Path(folder)
    record = schematic.load(record_path)
    input_cm, _ = bench.conditions(record)
    netlist = schematic.write(record_path, folder / f"{schematic.NAME}.spice", device_folder)
    sweeps = {corner.name: Sweep(corner, netlist, folder / f"fixed_{corner.name}", input_cm, kit)
              for corner in corners}

    # at most WORKERS ngspice runs at once, each corner in its own folder
    with ThreadPoolExecutor(max_workers=workers) as pool:
        windows = dict(zip(sweeps, pool.map(window, sweeps.values())))
        nominal = agreement(record, sweeps)
        fixed = fixed_verdict(sweeps, windows)
        jobs = {(corner.name, resistor): pool.submit(reference_point, corner, netlist,
                                                     folder / f"reference_{corner.name}_{resistor}", input_cm,
                                                     resistor, kit)
                for corner in corners for resistor in SECTIONS}
        tracked = {key: job.result() for key, job in jobs.items()}

    paired = {corner.name: tracked[(corner.name, section(corner))] for corner in corners}
    figures = {
        "record": str(record_path), "limits": {"gm_low_ms": GM_LOW, "gm_high_ms": GM_HIGH,
                                               "current_max_ua": CURRENT_MAX, "centre_ms": CENTRE},
        "bracket_ua": list(BRACKET), "steps": STEPS,
        "runs": {name: len(sweep.points) for name, sweep in sweeps.items()},
        "nominal": nominal,
        "windows": windows,
        "fixed": fixed,
        "cheapest_law": law_verdict(windows, "gm_low"),
        "centre_law": law_verdict(windows, "centre"),
        "reference": {
            "cell": REFERENCE,
            "sections": {corner.name: section(corner) for corner in corners},
            "points": {f"{name}/{resistor}": asdict(point) for (name, resistor), point in tracked.items()},
            "paired": judge(paired),
            "every_section": judge({f"{name}/{resistor}": point for (name, resistor), point in tracked.items()}),
        },
    }
    figures["seconds"] = time.monotonic() - started
    return figures


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _verdict_line(label, verdict):
    state = "meets" if verdict["meets"] else "misses"
    least, greatest, most = verdict["least_gm"], verdict["greatest_gm"], verdict["greatest_supply"]
    line = (f"{label}: {state}; Gm {least[1]:.4f} ({least[0]}) to {greatest[1]:.4f} mS ({greatest[0]}), "
            f"spread {verdict['spread']:.3f}, supply up to {most[1]:.1f} uA ({most[0]})")
    return "\n".join([line] + [f"  {reason}" for reason in verdict["reasons"]])


def table(figures):
    lines = [f"{'corner':8} {'I@0.5':>8} {'supply':>7} {'I@0.6':>8} {'supply':>7} {'I@0.7':>8} {'supply':>7} "
             f"{'I@330':>8} {'Gm':>7} {'runs':>5}"]
    for name, found in figures["windows"].items():
        cells = []
        for label in ("gm_low", "centre", "gm_high"):
            entry = found[label]
            mark = "" if entry["reached"] else ">"
            cells += [f"{mark}{entry['ibias_ua']:.4f}".rjust(8), f"{entry['point']['supply_ua']:7.1f}"]
        budget = found["budget"]
        cells += [f"{budget['ibias_ua']:8.4f}", f"{budget['point']['gm_ms']:7.4f}"]
        lines.append(" ".join([f"{name:8}", *cells, f"{figures['runs'][name]:5d}"]))
    fixed = figures["fixed"]
    lines.append(f"fixed ibias: {fixed['ibias_ua']:.4f} uA needed by {fixed['needed_by']}, "
                 f"{fixed['high_end_ua']:.4f} uA allowed by {fixed['high_end_by']}, open {fixed['open_ua']:+.4f} uA")
    lines.append(_verdict_line("fixed ibias", fixed))
    lines.append(_verdict_line("tracking law at 0.5 mS", figures["cheapest_law"]))
    lines.append(_verdict_line(f"tracking law at {CENTRE:g} mS", figures["centre_law"]))
    lines.append(f"{'reference':16} {'ibias':>8} {'Gm':>7} {'supply':>7} {'own':>6}")
    for key, point in figures["reference"]["points"].items():
        mark = " paired" if key.split("/")[1] == figures["reference"]["sections"][key.split("/")[0]] else ""
        lines.append(f"{key:16} {point['ibias_ua']:8.4f} {point['gm_ms']:7.4f} {point['supply_ua']:7.1f} "
                     f"{point['reference_ua']:6.2f}{mark}")
    lines.append(_verdict_line("reference, paired sections", figures["reference"]["paired"]))
    lines.append(_verdict_line("reference, every section", figures["reference"]["every_section"]))
    gaps = [abs(row[figure]["gap"]) for row in figures["nominal"].values() for figure in row]
    lines.append(f"at {bench.IBIAS * 1e6:g} uA every corner is within {100 * max(gaps):.3f} % of the record's "
                 f"stage check in Gm and supply")
    lines.append(f"ibias in uA, supply in uA from vdda, Gm in mS; total {figures['seconds']:.1f} s")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Gm window of the gm-stage against ibias over the "
                                                               "corners, and a constant-gm reference.")
    parser.add_argument("--record", default=RECORD, help="sizing record (JSON)")
    parser.add_argument("--folder", default=FOLDER, help="run folders go here")
    parser.add_argument("--devices", default=DEVICE_FOLDER, help="folder of the kit's device cells")
    parser.add_argument("--workers", type=int, default=WORKERS, choices=(1, 2), help="ngspice runs at once")
    parser.add_argument("--json", default=FIGURES, help="write the figures here")
    args = parser.parse_args(argv)
    try:
        figures = study(args.record, args.folder, bench.CORNERS, args.devices, args.workers)
    except (bench.MeasureError, schematic.SchematicError, ParameterError, devices.DeviceError,
            pdk.KitError) as error:
        print(f"ERROR {error}")
        return 1
    print(table(figures))
    path = Path(args.json)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"generated": f"{COMMAND} {' '.join(argv or sys.argv[1:])}".strip(), **figures},
                               indent=1, sort_keys=True) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
