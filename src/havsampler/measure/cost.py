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
from . import clock_runs

BENCH = Path(__file__).resolve().parents[3] / "benches" / "standin.cir"
FOLDER = Path("build/cost")
GM_STAGE = Path("build/netlist/gm_stage.spice")
ARRAY = "cap_array_filter"
STOP = 100e-9
STEPS = ("10p", "50p")

INSTANCE_BUDGET = 500
RATE_BUDGET = 500.0         # s per simulated us, extracted top at tt
CI_BUDGET = 45.0            # minutes on 2 cores
OVERHEAD = 6.0              # minutes of build, tests, DRC, LVS and extraction
THROUGHPUT = 1.85           # two runs at once against one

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

def cells(extracted=clock_runs.EXTRACTED, gm_stage=GM_STAGE, schematic=()):
    """Cells of the stand-in and where each came from: signoff's extraction, but the clock generator's
    schematic when SCHEMATIC names it."""
    try:
        texts = [clock_runs.extracted(extracted, schematic)]
    except clock_runs.RunError as error:
        raise CostError(str(error)) from None
    sources = {name: "schematic" if name in schematic else str(Path(extracted) / f"{name}.spice")
               for name in clock_runs.CELLS}
    for name, path, hint in ((ARRAY, Path(extracted) / f"{ARRAY}.spice", "run signoff first"),
                             ("gm_stage", Path(gm_stage), "run make gm-stage first")):
        if not path.is_file():
            raise CostError(f"netlist {path} is missing; {hint}")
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


def measure(folder=FOLDER, extracted=clock_runs.EXTRACTED, gm_stage=GM_STAGE, steps=STEPS, kit=pdk.KIT,
            schematic=()):
    if not BENCH.is_file():
        raise CostError(f"bench {BENCH} is missing")
    text, sources = cells(extracted, gm_stage, schematic)
    report = {"sources": sources, "runs": {}}
    for step in steps:
        deck = spice.render(BENCH, error=CostError, step=step)
        if not report.get("devices"):
            report["devices"] = count(deck, text)
        run_folder = Path(folder) / f"step_{step}"
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / "cells.spice").write_text(text)
        output, code, seconds = spice.run(deck, run_folder, kit, error=CostError)
        if code != 0 or not re.search(r"No\. of Data Rows\s*:\s*[1-9]", output):
            raise CostError(f"ngspice failed in {run_folder} ({code}):\n{output[-2000:]}")
        per_us = rate(seconds)
        report["runs"][step] = {"seconds": seconds, "rate": per_us, **projection(per_us)}
    report["instances"] = sum(report["devices"].values())
    return report


def table(report):
    lines = ["device instances by cell"]
    for cell, number in sorted(report["devices"].items()):
        lines.append(f"  {cell:<24}{number:>6}")
    lines.append(f"  {'total':<24}{report['instances']:>6}   budget {INSTANCE_BUDGET}")
    lines.append(f"{'print step':<12}{'seconds':>9}{'s/us':>9}{'CPU min':>9}{'CI min':>9}   budgets {RATE_BUDGET:g} s/us, "
                 f"{CI_BUDGET:g} min")
    for step, run in report["runs"].items():
        lines.append(f"{step:<12}{run['seconds']:>9.1f}{run['rate']:>9.0f}{run['cpu_minutes']:>9.0f}{run['ci_minutes']:>9.0f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time a 100 ns transient of a stand-in of the sampler.")
    parser.add_argument("--extracted", default=str(clock_runs.EXTRACTED), help="signoff's netlist folder")
    parser.add_argument("--gm-stage", default=str(GM_STAGE), help="the gm-stage schematic from make gm-stage")
    parser.add_argument("--schematic", nargs="*", default=[], choices=["clock_generator"],
                        help="take the clock generator from its schematic")
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--json", default="build/cost/cost.json")
    args = parser.parse_args(argv)
    try:
        report = measure(args.folder, args.extracted, args.gm_stage, schematic=args.schematic)
    except (CostError, clock_generator.CountError, pdk.KitError) as error:
        print(f"ERROR {error}")
        return 1
    print(table(report))
    Path(args.json).parent.mkdir(parents=True, exist_ok=True)
    Path(args.json).write_text(json.dumps(report, indent=1, sort_keys=True) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
