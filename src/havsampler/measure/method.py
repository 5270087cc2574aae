# ------------------------------------------------------------------------------
# method.py    alias and null methods run on the ideal-element deck
# ------------------------------------------------------------------------------

import argparse
import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from .. import spice
from ..model import closed_form
from . import alias, nulls, tone_bench, tones

LONG_OUTPUTS = 64
STUDY_RUNS = 5              # runs of each option set; the cost is their median

# option sets of the floor study: ngspice options, print and maximum step
OPTION_SETS = (
    ("reltol=1e-3 abstol=1e-12 vntol=1e-6", 50e-12),
    ("reltol=1e-4 abstol=1e-12 vntol=1e-6", 50e-12),
    ("reltol=1e-5 abstol=1e-14 vntol=1e-8", 50e-12),
    ("reltol=1e-3 abstol=1e-12 vntol=1e-6", 20e-12),
    ("reltol=1e-3 abstol=1e-12 vntol=1e-6", 10e-12),
)

PLANTED = ("cs1_low", "cs1_high")


class MethodError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck_values(path):
    """gm and the capacitances of the ideal-element deck, from its first .param line."""
    path = Path(path)
    if not path.is_file():
        raise MethodError(f"deck {path} is missing")
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".param" and any(word.startswith("gm=") for word in words):
            values = {}
            for word in words[1:]:
                name, _, text = word.partition("=")
                values[name] = spice.value(text, error=MethodError, what=f"{name} of {path.name}")
            missing = [name for name in ("gm", "cs1", "cs2", "cov", "readout") if name not in values]
            if missing:
                raise MethodError(f"{path}: the .param line sets no {', '.join(missing)}")
            return values
    raise MethodError(f"{path} holds no .param line with gm")


def planted(block, patch, folder):
    """A copy of BLOCK in FOLDER with PATCH applied."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / Path(block).name
    shutil.copyfile(block, copy)
    result = subprocess.run(["patch", "-s", str(copy), str(Path(patch).resolve())], capture_output=True, text=True)
    if result.returncode != 0:
        raise MethodError(f"{patch} does not apply: {result.stdout.strip()} {result.stderr.strip()}")
    return copy


def expected_gains(values):
    return closed_form.expected_dc_gain(values["gm"], values["cs1"], values["cs2"], values["cov"],
                                        values["readout"], tone_bench.LOAD)


def closed_levels(frequency, values):
    """Each path's residue and the image near 125 MHz from the closed form of the deck's capacitances."""
    responses = closed_form.path_response(frequency, values["cs1"], values["cs2"], values["cov"])
    gains = expected_gains(values)
    first, second = (complex(responses[path]) * gains[path] for path in closed_form.PATHS)
    mean = (gains["cs1"] + gains["cs2"]) / 2
    return {"cs1": abs(responses["cs1"]), "cs2": abs(responses["cs2"]), "image": abs(first - second) / 2 / mean}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_short(block, folder, option_text=None, step=tone_bench.PRINT_STEP):
    option_text = option_text or tone_bench.options()
    form = alias.ShortForm(tone_bench.slot_zero())
    text = tone_bench.deck(form.stimulus(), form.stop, "short form on the ideal-element deck", [block],
                           option_text, step, step)
    columns, seconds = tone_bench.run(text, folder)
    gains, found = alias.short_form(form, tone_bench.read(columns, form.start))
    result = alias.figures(gains, found, expected_gains(deck_values(block)), form.amplitude)
    result["time_points"] = len(columns["time"])
    return result, seconds


def run_long(block, folder, frequency=252e6, outputs=LONG_OUTPUTS, gains=None):
    """One tone near FREQUENCY over OUTPUTS readings a path; the DC gains come from a short form run."""
    plan = tones.plan([frequency], outputs)
    record = alias.LongRecord(tone_bench.slot_zero(), plan)
    text = tone_bench.deck(record.stimulus(), record.stop, "long record on the ideal-element deck", [block],
                           tone_bench.options())
    columns, seconds = tone_bench.run(text, folder)
    found = alias.long_record(record, tone_bench.read(columns, record.start))
    if gains is None:
        gains = run_short(block, Path(folder) / "gain")[0]["gains"]
    result = alias.figures(gains, found, expected_gains(deck_values(block)), record.amplitude)
    return result, seconds


def run_nulls(block, folder):
    chosen = nulls.plans()
    found, seconds = [], 0.0
    for index, plan in enumerate(chosen):
        record = alias.LongRecord(tone_bench.slot_zero(), plan, amplitude=nulls.AMPLITUDE)
        text = tone_bench.deck(record.stimulus(), record.stop, "null search on the ideal-element deck", [block],
                               tone_bench.options())
        columns, taken = tone_bench.run(text, Path(folder) / f"record{index}")
        found.append(alias.long_record(record, tone_bench.read(columns, record.start)))
        seconds += taken
    levels = nulls.levels(nulls.GRID, chosen, found, nulls.AMPLITUDE)
    worst, expected, measured = nulls.error(levels)
    return {"levels": levels, "error": worst, "expected": expected, "measured": measured}, seconds


def components_db(result):
    """Level in dB of every component of a result, by tone (MHz) and kind."""
    return {f"{component.frequency / 1e6:.6f} {component.what}": tones.decibels(component.level)
            for component in result["components"]}


def compared(result, values):
    """(tone MHz, kind, measured dB, closed form dB) of each path's residue and the image."""
    rows = []
    for component in result["components"]:
        if component.what in ("cs1", "cs2", "image"):
            closed = closed_levels(component.frequency, values)[component.what]
            rows.append((component.frequency / 1e6, component.what, tones.decibels(component.level),
                         tones.decibels(closed)))
    return rows


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def study(block, folder):
    """Floor and cost of each option set on the short form of the unplanted deck."""
    rows = []
    for index, (option_text, step) in enumerate(OPTION_SETS):
        costs, result = [], None
        for repeat in range(STUDY_RUNS):
            result, seconds = run_short(block, Path(folder) / f"set{index}", option_text, step)
            costs.append(seconds)
        at_252 = {component.what: tones.decibels(component.level) for component in result["components"]
                  if component.frequency == 252e6}
        rows.append({"options": option_text, "step_ps": step * 1e12, "rejection_db": result["rejection_db"],
                     "levels_252_db": at_252, "time_points": result["time_points"],
                     "seconds": float(np.median(costs))})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Alias and null methods on the ideal-element deck.")
    parser.add_argument("--block", required=True, help="ideal-element deck of sampler_sinc2_down2")
    parser.add_argument("--cases", required=True, help="folder of the planted patches")
    parser.add_argument("--folder", default="build/method")
    parser.add_argument("--json", default="build/method/method.json")
    parser.add_argument("--quick", action="store_true", help="leave out the floor study")
    args = parser.parse_args(argv)
    folder, cases = Path(args.folder), Path(args.cases)
    report = {"options": None, "planted": {}, "nulls": {}, "floor": []}
    try:
        report["options"] = tone_bench.options()
        for name in PLANTED:
            block = planted(args.block, cases / f"{name}.patch", folder / name)
            values = deck_values(block)
            short, short_seconds = run_short(block, folder / name / "short")
            long, _ = run_long(block, folder / name / "long", gains=short["gains"])
            report["planted"][name] = {"short": compared(short, values), "long": compared(long, values),
                                       "short_seconds": short_seconds}
        for name, block in (("ideal", Path(args.block)),
                            ("int_exchanged", planted(args.block, cases / "int_exchanged.patch", folder / "exchanged"))):
            found, seconds = run_nulls(block, folder / f"nulls_{name}")
            report["nulls"][name] = {"error_mhz": found["error"] / 1e6,
                                     "minima_mhz": [value / 1e6 for value in found["measured"]],
                                     "seconds": seconds}
        if not args.quick:
            report["floor"] = study(Path(args.block), folder / "floor")
    except (MethodError, alias.AliasError, tone_bench.BenchError, tones.ToneError, nulls.NullError) as error:
        print(f"ERROR {error}")
        return 1

    for name, row in report["planted"].items():
        for form in ("short", "long"):
            for frequency, what, measured, closed in row[form]:
                print(f"{name:<10} {form:<6} {frequency:11.6f} MHz {what:<6} {measured:8.2f} dB, closed form "
                      f"{closed:8.2f} dB, {measured - closed:+6.2f} dB")
    for name, row in report["nulls"].items():
        print(f"nulls {name:<14} minima {', '.join(f'{value:.3f}' for value in row['minima_mhz'])} MHz, "
              f"error {row['error_mhz']:.3f} MHz, {row['seconds']:.2f} s")
    for row in report["floor"]:
        levels = ", ".join(f"{what} {row['levels_252_db'][what]:.2f}" for what in ("cs1", "cs2", "image"))
        print(f"floor {row['options']:<38} {row['step_ps']:3.0f} ps: 252 MHz {levels} dB, worst of the three "
              f"tones {row['rejection_db']:.2f} dB, {row['time_points']} time points, {row['seconds']:.3f} s")
    Path(args.json).parent.mkdir(parents=True, exist_ok=True)
    Path(args.json).write_text(json.dumps(report, indent=2, default=str) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
