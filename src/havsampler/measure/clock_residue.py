# ------------------------------------------------------------------------------
# clock_residue.py    reset residue under the clock generator's own drive
# ------------------------------------------------------------------------------

import argparse
import json
import math
import sys
from pathlib import Path

from .. import pdk, spice
from ..blocks import clock_generator
from . import clock_gaps, clock_runs, switch_ron

BENCHES = Path(__file__).resolve().parents[3] / "benches"
BENCH = BENCHES / "clock_residue.cir"
REPLAY = BENCHES / "clock_residue_replay.cir"
WAVES = "residue.txt"
FOLDER = Path("build/clock/residue")

# the capacitors float from slot 2 of the second frame; the reset of slot 3
# lies between START and END, where both switches are open
START = 20.0e-9
END = 23.5e-9
HIGH = "1.1n"           # 55 % duty, the shortest low half

FULL_ON = 1.0           # a switch at vcm is fully on with its NMOS gate above this
FULL_OFF = 0.2          # and its PMOS gate below this
LIMIT = 0.02            # residue at ss, -40 C
AGREEMENT = 0.2         # replayed residue against the bench's, relative

RESETS = {"S7": ("c7p", "c7n"), "S9": ("c9p", "c9n")}


class ResidueError(RuntimeError):
    pass


def names():
    return ["clk", "vcm", *(line for switch in RESETS for line in clock_gaps.SWITCHES[switch][1:]),
            *(node for nodes in RESETS.values() for node in nodes)]


def _at(waves, name, time):
    times = waves["time"]
    if not times[0] <= time <= times[-1]:
        raise ResidueError(f"{time * 1e9:.3f} ns lies outside the run ({times[0] * 1e9:.3f} to {times[-1] * 1e9:.3f} ns)")
    for index in range(1, len(times)):
        if times[index] >= time:
            fraction = (time - times[index - 1]) / (times[index] - times[index - 1])
            return waves[name][index - 1] + fraction * (waves[name][index] - waves[name][index - 1])
    return waves[name][-1]


def window(waves, switch, start, end):
    """(conducting, driven) seconds of SWITCH between START and END.

    It conducts from its first gate entering the conducting range to its last
    gate leaving it, and is driven while its NMOS gate is above FULL_ON and its
    PMOS gate below FULL_OFF. Exactly one conduction must lie inside.
    """
    spans = [(begin, stop) for begin, stop in clock_gaps.spans(waves, switch)
             if begin is not None and stop is not None and start < begin and stop < end]
    if len(spans) != 1:
        raise ResidueError(f"{switch} conducts {len(spans)} whole times between {start * 1e9:.3f} and "
                           f"{end * 1e9:.3f} ns, once expected")
    begin, stop = spans[0]
    _, on_name, off_name = clock_gaps.SWITCHES[switch]
    times, on, off = waves["time"], waves[on_name], waves[off_name]
    driven = sum(times[index] - times[index - 1] for index in range(1, len(times))
                 if begin <= times[index - 1] and times[index] <= stop
                 and min(on[index - 1], on[index]) > FULL_ON and max(off[index - 1], off[index]) < FULL_OFF)
    return stop - begin, driven


def residues(waves, start=START, end=END):
    """For each reset switch: the part of the difference between its two capacitors left once it has opened,
    the shift of their common mode, and its conducting and driven times."""
    found = {}
    for switch, (p, n) in RESETS.items():
        charged = _at(waves, p, start) - _at(waves, n, start)
        if abs(charged) < 1e-3:
            raise ResidueError(f"{p} and {n} start {charged * 1e3:.2f} mV apart, so they were never charged")
        left = _at(waves, p, end) - _at(waves, n, end)
        shift = (_at(waves, p, end) + _at(waves, n, end)) / 2 - _at(waves, "vcm", end)
        conducting, driven = window(waves, switch, start, end)
        found[switch] = {"residue": left / charged, "common_shift": shift, "conducting": conducting,
                         "driven": driven}
    return found


def replay(cells, corner, waves, switch, folder, start=START, end=END):
    """Residue of one reset switch pair once open, on ideal sources that replay its gate lines from WAVES:
    the second simulation of the figure, without the drivers and the rest of the bench."""
    _, on_name, off_name = clock_gaps.SWITCHES[switch]
    times = waves["time"]
    first = max(index for index, time in enumerate(times) if time <= start)
    points = {name: " ".join(f"{(time - times[first]) * 1e12:.1f}p {value:.5f}"
                             for time, value in zip(times[first:], waves[name][first:]) if time <= end)
              for name in (on_name, off_name)}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "replay.cir"
    bench.write_text(spice.render(REPLAY, error=ResidueError, switch=switch, load=f"{switch_ron.LOAD * 1e12:.4f}p",
                                  charged="100p", start="200p", stop=f"{(end - times[first]) * 1e12:.0f}p",
                                  step="10p", on=points[on_name], off=points[off_name]))
    (folder / "cells.spice").write_text(cells)
    output, code, _ = spice.run(clock_runs.deck(cells, corner, bench=bench), folder, error=ResidueError)
    if code != 0:
        raise ResidueError(f"ngspice failed in {folder} ({code}):\n{output[-2000:]}")
    values = spice.parse(output, ["before_p", "before_n", "after_p", "after_n"], error=ResidueError, trailing=True)
    before = values["before_p"] - values["before_n"]
    if abs(before) < 1e-3:
        raise ResidueError(f"the replay starts {before * 1e3:.2f} mV apart, so it was never charged")
    return (values["after_p"] - values["after_n"]) / before


def discharge(result, ron, load=switch_ron.LOAD):
    """Residue that an RC discharge through RON leaves over the driven time, for comparison."""
    if ron <= 0 or load <= 0:
        raise ResidueError(f"resistance {ron} and load {load} must be above zero")
    return math.exp(-result["driven"] / (ron * load))


def judge(found, replays, limit=LIMIT, band=AGREEMENT):
    """Reasons the residues fail: over the limit, or the replay more than BAND apart from the bench."""
    problems = []
    for switch, result in found.items():
        residue, again = result["residue"], replays[switch]
        if abs(residue) > limit:
            problems.append(f"{switch}: residue {residue:.4f} over {limit}")
        if residue == 0 or abs(again / residue - 1) > band:
            problems.append(f"{switch}: replayed residue {again:.4f} against {residue:.4f}, more than "
                            f"{band * 100:.0f} % apart")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reset residue of S7 and S9 under the clock generator's drive.")
    parser.add_argument("--extracted", help="signoff's netlist folder; default: the generators' schematics")
    parser.add_argument("--corner", default="ss_cold", choices=sorted(clock_runs.CORNERS))
    parser.add_argument("--high", default=HIGH, help="high half of clk")
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--json", default="build/clock/residue.json")
    args = parser.parse_args(argv)
    corner = clock_runs.CORNERS[args.corner]
    try:
        cells = clock_runs.extracted(args.extracted) if args.extracted else clock_runs.schematics()
        waves, seconds = clock_runs.run(cells, corner, Path(args.folder) / f"residue_{corner.name}",
                                        {"high": args.high}, bench=BENCH, waves=WAVES, names=names())
        found = residues(waves)
        replays = {switch: replay(cells, corner, waves, switch, Path(args.folder) / f"replay_{switch}")
                   for switch in found}
        sizing = switch_ron.Corner(corner.name, corner.library, corner.temp)
        ron = switch_ron.on_resistance(switch_ron.RESET, sizing, Path(args.folder) / "ron")
        estimates = {switch: discharge(result, ron) for switch, result in found.items()}
    except (ResidueError, clock_runs.RunError, clock_gaps.GapError, switch_ron.MeasureError,
            clock_generator.CountError, pdk.KitError) as error:
        print(f"ERROR {error}")
        return 1
    for switch, result in found.items():
        print(f"{switch}: residue {result['residue']:.4f} (replayed {replays[switch]:.4f}), common mode "
              f"{result['common_shift'] * 1e3:+.1f} mV; conducting {result['conducting'] * 1e12:.0f} ps, driven "
              f"{result['driven'] * 1e12:.0f} ps, where Ron C alone leaves {estimates[switch]:.4f}")
    print(f"Ron {ron:.1f} ohm and {switch_ron.LOAD * 1e12:.3f} pF at {corner.name}, high half {args.high}, "
          f"{seconds:.0f} s")
    problems = judge(found, replays)
    for problem in problems:
        print(f"FAIL {problem}")
    Path(args.json).parent.mkdir(parents=True, exist_ok=True)
    Path(args.json).write_text(json.dumps({"corner": corner.name, "high": args.high, "ron": ron, "residues": found,
                                           "replays": replays, "estimates": estimates, "problems": problems},
                                          indent=1) + "\n")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
