# ------------------------------------------------------------------------------
# clock_runs.py    own runs of the clock bench at transistor level
# ------------------------------------------------------------------------------

import argparse
import json
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .. import pdk, spice
from ..blocks import clock_generator
from ..primitives import driver, transmission_gate
from . import clock_gaps, driver_edge, switch_ron

BENCH = Path(__file__).resolve().parents[3] / "benches" / "clock.cir"
FOLDER = Path("build/clock/runs")
EXTRACTED = Path("build/signoff/sampler/netlists")

DRIVERS = (driver_edge.INTEGRATE, driver_edge.SHARE, driver_edge.RESET, driver_edge.RESET_DOUBLE)
SWITCHES = (switch_ron.INTEGRATE, switch_ron.SHARE, switch_ron.RESET)
CELLS = ("clock_generator", *(params.name for params in DRIVERS), *(params.name for params in SWITCHES))


class RunError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    library: str
    temp: float
    vdd: float = 1.2


# signoff's corners, and the slow and cold crossing
CORNERS = {
    "tt": Corner("tt", "mos_tt", 27.0),
    "ss": Corner("ss", "mos_ss", 125.0),
    "ff": Corner("ff", "mos_ff", -40.0),
    "ss_cold": Corner("ss_cold", "mos_ss", -40.0),
}


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def schematics():
    """Subcircuit text of every cell of the bench, as the generators write it."""
    return extracted(schematic=CELLS)


def extracted(folder=EXTRACTED, schematic=()):
    """Signoff's extracted netlist of every cell of the bench, except those named in SCHEMATIC.

    The kit cells of the clock generator follow its subcircuit when it is
    taken from its schematic.
    """
    folder = Path(folder)
    texts = []
    for name in CELLS:
        if name in schematic:
            continue
        path = folder / f"{name}.spice"
        if not path.is_file():
            raise RunError(f"extracted netlist {path} is missing; run signoff first")
        texts.append(path.read_text())
    if "clock_generator" in schematic:
        texts.append(clock_generator.spice())
    for params in DRIVERS:
        if params.name in schematic:
            texts.append(driver.spice(params))
    for params in SWITCHES:
        if params.name in schematic:
            texts.append(transmission_gate.spice(params))
    return "\n".join(texts)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def deck(cells, corner, settings=None, bench=BENCH):
    """BENCH with its cells and the corner's models; SETTINGS override the bench's .param defaults."""
    bench = Path(bench)
    if not bench.is_file():
        raise RunError(f"bench {bench} is missing")
    lines = bench.read_text().splitlines()
    body = "\n".join(lines[1:])
    overrides = "\n".join(f".param {name}={value}" for name, value in (settings or {}).items())
    return (f"{lines[0]}\n.lib cornerMOSlv.lib {corner.library}\n.temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n"
            f".include cells.spice\n{body}\n{overrides}\n.end\n")


def run(cells, corner, folder, settings=None, kit=pdk.KIT, bench=BENCH, waves=clock_gaps.WAVES, names=None):
    """Run BENCH in FOLDER; returns (the columns NAMES of its file WAVES, seconds)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / waves
    if path.exists():
        path.unlink()
    (folder / "cells.spice").write_text(cells)
    output, code, seconds = spice.run(deck(cells, corner, settings, bench), folder, kit, error=RunError)
    if code != 0:
        raise RunError(f"ngspice failed in {folder} ({code}):\n{output[-2000:]}")
    try:
        return clock_gaps.read_waves(path, clock_gaps.names() if names is None else names), seconds
    except clock_gaps.GapError as error:
        raise RunError(str(error)) from None


def gaps(cells, corners=("tt", "ss", "ff"), folder=FOLDER, settings=None):
    """The clock bench's figures at each corner."""
    release = float(spice_seconds((settings or {}).get("release", "4.25n")))
    results = {}
    for name in corners:
        corner = CORNERS[name]
        waves, seconds = run(cells, corner, Path(folder) / f"gaps_{name}", settings)
        result = clock_gaps.figures(waves, corner.vdd, release + clock_gaps.SETTLE, 2)
        result["seconds"] = seconds
        results[name] = result
    return results


def spice_seconds(text):
    return spice.value(text, RunError, suffixes="fpnum", what="time")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Own runs of the clock bench.")
    parser.add_argument("--extracted", help="signoff's netlist folder; default: the generators' schematics")
    parser.add_argument("--schematic", nargs="*", default=[], help="cells taken from their schematic with --extracted")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--json", help="write the figures here")
    args = parser.parse_args(argv)
    try:
        cells = extracted(args.extracted, args.schematic) if args.extracted else schematics()
        results = gaps(cells, args.corners.split(","), args.folder)
    except (RunError, clock_gaps.GapError, clock_generator.CountError, pdk.KitError) as error:
        print(f"ERROR {error}")
        return 1
    summary = {}
    for name, result in results.items():
        print(f"corner {name} ({result['seconds']:.1f} s)")
        print("\n".join(clock_gaps.report_lines(result)))
        summary[name] = {key: result[key] for key in ("gap_min_ps", "gap_max_ps", "strobe_margin_ps", "seconds")}
    if args.json:
        Path(args.json).parent.mkdir(parents=True, exist_ok=True)
        Path(args.json).write_text(json.dumps(summary, indent=1, sort_keys=True) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
