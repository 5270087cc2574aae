# ------------------------------------------------------------------------------
# cost.py    simulation rate of a stand-in of the sampler
# ------------------------------------------------------------------------------

import argparse
import json
import re
import sys
from pathlib import Path

from .. import pdk, spice
from ..blocks import clock_generator
from . import clock_gaps, clock_runs

BENCH = Path(__file__).resolve().parents[3] / "benches" / "standin.cir"
FOLDER = Path("build/cost")
RECORD = Path("build/sizing/record.json")
WAVES = "standin.txt"
ARRAY = "cap_array_filter"
GM_STAGE = "gm_stage"
STOP = 100e-9
STEPS = ("50p",)
REFERENCE_STEP = "10p"      # the step the 50 ps run is compared with once, outside CI

# whole frames of 8 ns after the release of rst_n, for the supply current
FRAMES_FROM = 20.5e-9
FRAMES_TO = 92.5e-9
RECORD_CORNER = "tt_27"     # the stand-in runs at tt, 27 C
SUPPLY_TOLERANCE = 0.05     # a rate counts only within 5 % of the record's vdda current
VDD = 1.2

INSTANCE_BUDGET = 500
RATE_BUDGET = 500.0         # s per simulated us, extracted top at tt
CI_BUDGET = 45.0            # minutes on 2 cores
OVERHEAD = 16.0             # minutes of CI on 2 cores besides the binding benches (doc/simulation_cost.rst)
THROUGHPUT = 1.85           # two runs at once against one

# each part's share of the instance budget, and the cells it is made of
PARTS = (
    ("clock generator", 220, ("clock_generator",)),
    ("switches",        100, ("switch_pair_integrate", "switch_pair_share", "switch_pair_reset")),
    ("drivers",          60, ("driver_integrate", "driver_share", "driver_reset", "driver_reset_double")),
    ("gm-stage",         72, (GM_STAGE,)),
    ("array",            48, (ARRAY,)),
)

# runs of one signoff run: (name, count, simulated us each)
INVENTORY = (
    ("alias, 3 corners",                       3, 0.17),
    ("alias, 30 mismatch samples",            30, 0.17),
    ("alias750, 3 corners",                    3, 0.17),
    ("passband, 3 corners",                    3, 0.30),
    ("large_signal, 3 corners",                3, 0.25),
    ("clock, 3 corners",                       3, 0.05),
    ("faults on alias_rejection, 3 at 3 corners", 9, 0.17),
)


class CostError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist and device count
# ------------------------------------------------------------------------------

def cells(extracted=clock_runs.EXTRACTED, schematic=()):
    """Cells of the stand-in and where each came from: signoff's extraction, but the clock generator's
    schematic when SCHEMATIC names it."""
    try:
        texts = [clock_runs.extracted(extracted, schematic)]
    except clock_runs.RunError as error:
        raise CostError(str(error)) from None
    sources = {name: "schematic" if name in schematic else str(Path(extracted) / f"{name}.spice")
               for name in clock_runs.CELLS}
    for name in (ARRAY, GM_STAGE):
        path = Path(extracted) / f"{name}.spice"
        if not path.is_file():
            raise CostError(f"extracted netlist {path} is missing; run signoff first")
        texts.append(path.read_text())
        sources[name] = str(path)
    return "\n".join(texts), sources


def subcircuits(text):
    """Element lines (as word lists) of every subcircuit in a SPICE text, continuation lines joined."""
    found, name = {}, None
    for _, line in spice.lines(text, CostError):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            if name in found:
                raise CostError(f"subcircuit {name} is defined twice")
            found[name] = []
        elif keyword.startswith(".ends"):
            name = None
        elif name is not None and not keyword.startswith("."):
            found[name].append(words)
    return found


def _target(words):
    """The subcircuit or model an element names: the last word before its parameters."""
    plain = [word for word in words[1:] if "=" not in word]
    return plain[-1] if plain else None


def devices(name, library, seen=()):
    """Devices in subcircuit NAME, through every level.

    A model instance (an X line naming no subcircuit) or an M or D line is one
    device. C and R lines are the extraction's wiring parasitics and are not
    counted.
    """
    if name not in library:
        raise CostError(f"subcircuit {name} is not defined")
    if name in seen:
        raise CostError(f"subcircuit {name} instantiates itself")
    total = 0
    for words in library[name]:
        kind = words[0][0].lower()
        if kind == "x":
            target = _target(words)
            total += devices(target, library, (*seen, name)) if target in library else 1
        elif kind in "md":
            total += 1
    return total


def top_instances(deck):
    """(instance, subcircuit) of every X line of the deck outside .control."""
    body = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", deck).replace("\n+", " ")
    return [(words[0], _target(words)) for words in (line.split() for line in body.splitlines())
            if words and words[0][0] in "xX"]


def count(deck, text):
    library = subcircuits(text)
    by_cell = {}
    for _, cell in top_instances(deck):
        by_cell[cell] = by_cell.get(cell, 0) + devices(cell, library)
    return by_cell


def parts(by_cell, shares=PARTS):
    """Instances of each part against its share of the budget; every cell must belong to one part."""
    owner = {cell: name for name, _, members in shares for cell in members}
    stray = sorted(set(by_cell) - set(owner))
    if stray:
        raise CostError(f"cells {', '.join(stray)} belong to no part of the budget")
    result = {}
    for name, share, members in shares:
        held = sum(by_cell.get(cell, 0) for cell in members)
        result[name] = {"instances": held, "share": share, "over": held - share}
    return result


# ------------------------------------------------------------------------------
# Supply current and outputs
# ------------------------------------------------------------------------------

def recorded_supply(record, corner=RECORD_CORNER):
    """The vdda current of the sizing record's stage check at CORNER, in A."""
    path = Path(record)
    if not path.is_file():
        raise CostError(f"sizing record {path} is missing; run make sizing first")
    try:
        value = json.loads(path.read_text())["corners"][corner]["simulated"]["supply_ua"]
    except (ValueError, KeyError, TypeError):
        raise CostError(f"{path}: no simulated supply_ua at corner {corner}") from None
    if not isinstance(value, (int, float)) or not value > 0:
        raise CostError(f"{path}: the supply current at {corner} is {value!r}, not a current above zero")
    return value * 1e-6


def supply_check(measured, recorded, tolerance=SUPPLY_TOLERANCE):
    """The stand-in's vdda current against the record's; the rate counts only within TOLERANCE."""
    if not recorded > 0:
        raise CostError(f"recorded supply current {recorded} A must be above zero")
    if not measured > 0:
        raise CostError(f"the stand-in drew {measured} A from vdda, no current into the block")
    error = measured / recorded - 1
    return {"measured_ua": measured * 1e6, "recorded_ua": recorded * 1e6, "error": error,
            "counts": abs(error) <= tolerance}


def samples(waves, level=VDD / 2):
    """(time, rop - ron) at every fall of strobe through LEVEL."""
    times = waves["time"]
    falls = clock_gaps.crossings(times, waves["strobe"], level, rising=False)
    found = []
    for fall in falls:
        index = next(index for index, time in enumerate(times) if time >= fall)
        if index == 0:
            continue
        share = (fall - times[index - 1]) / (times[index] - times[index - 1])
        values = [waves[node][index - 1] + share * (waves[node][index] - waves[node][index - 1])
                  for node in ("rop", "ron")]
        found.append((fall, values[0] - values[1]))
    return found


def compare(reference, other):
    """Largest difference of the outputs of two runs at the fall of strobe, and the largest output."""
    if not reference or not other:
        raise CostError("a run has no output at the fall of strobe")
    if len(reference) != len(other):
        raise CostError(f"the runs give {len(reference)} and {len(other)} outputs at the fall of strobe")
    for (first, _), (second, _) in zip(reference, other):
        if abs(first - second) > 50e-12:
            raise CostError(f"strobe falls at {first * 1e9:.3f} ns in one run and {second * 1e9:.3f} ns "
                            f"in the other")
    return {"outputs": len(reference),
            "largest_difference_uv": max(abs(a - b) for (_, a), (_, b) in zip(reference, other)) * 1e6,
            "largest_output_mv": max(abs(value) for _, value in reference) * 1e3}


# ------------------------------------------------------------------------------
# Runs and projection
# ------------------------------------------------------------------------------

def rate(seconds, stop=STOP):
    """Seconds per simulated us."""
    if seconds <= 0 or stop <= 0:
        raise CostError(f"a run of {seconds:g} s over {stop:g} s gives no rate")
    return seconds / (stop * 1e6)


def projection(seconds_per_us, inventory=INVENTORY, throughput=THROUGHPUT, overhead=OVERHEAD):
    """CPU minutes of the inventory and the minutes of a CI run on 2 cores."""
    simulated = sum(runs * length for _, runs, length in inventory)
    cpu = simulated * seconds_per_us / 60
    return {"simulated_us": simulated, "cpu_minutes": cpu, "ci_minutes": cpu / throughput + overhead}


def rate_allowed(overhead=OVERHEAD, budget=CI_BUDGET, inventory=INVENTORY, throughput=THROUGHPUT):
    """The rate in s/us that the CI budget leaves to the inventory after OVERHEAD minutes."""
    simulated = sum(runs * length for _, runs, length in inventory)
    if overhead >= budget:
        return 0.0
    return (budget - overhead) * throughput * 60 / simulated


def measure(folder=FOLDER, extracted=clock_runs.EXTRACTED, record=RECORD, steps=STEPS, kit=pdk.KIT,
            schematic=(), overhead=OVERHEAD):
    if not BENCH.is_file():
        raise CostError(f"bench {BENCH} is missing")
    text, sources = cells(extracted, schematic)
    recorded = recorded_supply(record)
    report = {"sources": sources, "runs": {}, "overhead_minutes": overhead,
              "rate_allowed": min(RATE_BUDGET, rate_allowed(overhead))}
    outputs = {}
    for step in steps:
        deck = spice.render(BENCH, error=CostError, step=step, frames_from=f"{FRAMES_FROM:g}",
                            frames_to=f"{FRAMES_TO:g}")
        if not report.get("devices"):
            report["devices"] = count(deck, text)
        run_folder = Path(folder) / f"step_{step}"
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / "cells.spice").write_text(text)
        waves = run_folder / WAVES
        if waves.exists():
            waves.unlink()
        output, code, seconds = spice.run(deck, run_folder, kit, error=CostError)
        if code != 0 or not re.search(r"No\. of Data Rows\s*:\s*[1-9]", output):
            raise CostError(f"ngspice failed in {run_folder} ({code}):\n{output[-2000:]}")
        current = -spice.parse(output, ["ivdda"], error=CostError, trailing=True)["ivdda"]
        try:
            outputs[step] = samples(clock_gaps.read_waves(waves, ("rop", "ron", "strobe")))
        except clock_gaps.GapError as error:
            raise CostError(str(error)) from None
        per_us = rate(seconds)
        report["runs"][step] = {"seconds": seconds, "rate": per_us, "supply": supply_check(current, recorded),
                                **projection(per_us, overhead=overhead)}
    if REFERENCE_STEP in outputs:
        for step in outputs:
            if step != REFERENCE_STEP:
                report["runs"][step]["against_" + REFERENCE_STEP] = compare(outputs[REFERENCE_STEP], outputs[step])
    report["instances"] = sum(report["devices"].values())
    report["parts"] = parts(report["devices"])
    return report


def table(report):
    lines = ["device instances by cell"]
    for cell, number in sorted(report["devices"].items()):
        lines.append(f"  {cell:<24}{number:>6}")
    lines.append(f"  {'total':<24}{report['instances']:>6}   budget {INSTANCE_BUDGET}")
    lines.append(f"{'part':<18}{'instances':>10}{'share':>7}{'over':>7}")
    for name, part in report["parts"].items():
        lines.append(f"  {name:<16}{part['instances']:>10}{part['share']:>7}{part['over']:>+7}")
    lines.append(f"{'print step':<12}{'seconds':>9}{'s/us':>9}{'CPU min':>9}{'CI min':>9}{'vdda uA':>9}{'record':>8}"
                 f"   budgets {RATE_BUDGET:g} s/us ({report['rate_allowed']:.0f} after "
                 f"{report['overhead_minutes']:g} min of the rest of CI), {CI_BUDGET:g} min")
    for step, run in report["runs"].items():
        supply = run["supply"]
        lines.append(f"{step:<12}{run['seconds']:>9.1f}{run['rate']:>9.0f}{run['cpu_minutes']:>9.0f}"
                     f"{run['ci_minutes']:>9.0f}{supply['measured_ua']:>9.1f}{supply['recorded_ua']:>8.1f}   "
                     f"{'rate counts' if supply['counts'] else 'rate does not count'} "
                     f"({100 * supply['error']:+.1f} % against the record)")
        against = run.get("against_" + REFERENCE_STEP)
        if against:
            lines.append(f"{'':<12}{against['outputs']} outputs at the fall of strobe within "
                         f"{against['largest_difference_uv']:.1f} uV of the {REFERENCE_STEP} run "
                         f"(largest output {against['largest_output_mv']:.2f} mV)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time a 100 ns transient of a stand-in of the sampler.")
    parser.add_argument("--extracted", default=str(clock_runs.EXTRACTED), help="signoff's netlist folder")
    parser.add_argument("--record", default=str(RECORD), help="sizing record with the gm-stage supply current")
    parser.add_argument("--steps", nargs="+", default=list(STEPS), help="print steps, such as 10p 50p")
    parser.add_argument("--overhead", type=float, default=OVERHEAD,
                        help="minutes of CI on 2 cores besides the binding benches")
    parser.add_argument("--schematic", nargs="*", default=[], choices=["clock_generator"],
                        help="take the clock generator from its schematic")
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--json", default="build/cost/cost.json")
    args = parser.parse_args(argv)
    try:
        report = measure(args.folder, args.extracted, args.record, args.steps, schematic=args.schematic,
                         overhead=args.overhead)
    except (CostError, clock_generator.CountError, pdk.KitError) as error:
        print(f"ERROR {error}")
        return 1
    print(table(report))
    Path(args.json).parent.mkdir(parents=True, exist_ok=True)
    Path(args.json).write_text(json.dumps(report, indent=1, sort_keys=True) + "\n")
    stray = [step for step, run in report["runs"].items() if not run["supply"]["counts"]]
    if stray:
        print(f"FAIL the stand-in's vdda current is off the record by more than "
              f"{100 * SUPPLY_TOLERANCE:g} % at {', '.join(stray)}, so its rate does not count")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
