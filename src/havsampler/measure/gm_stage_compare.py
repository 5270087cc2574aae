# ------------------------------------------------------------------------------
# gm_stage_compare.py    gm-stage figures, schematic against extracted
# ------------------------------------------------------------------------------

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import gm_stage_bench as bench

COMMAND = "python -m havsampler.measure.gm_stage_compare"
SCHEMATIC = bench.FIGURES
EXTRACTED = bench.EXTRACTED_FIGURES
REPORT = "build/figures/gm_stage_compare.json"

# largest gap of the extracted figure, as a fraction of the schematic's
LIMITS = {"gm": 0.05, "current": 0.02, "hd3": 0.20}
PHASE_MARGIN_MIN = 45.0     # deg, extracted

# exit status
AGREE, MISSED, UNREADABLE = 0, 1, 2


class CompareError(ValueError):
    pass


@dataclass(frozen=True)
class Figure:
    key: str
    bench: str
    field: str
    label: str
    unit: str
    relative: bool          # gap as a fraction of the schematic, else as a difference


FIGURES = (
    Figure("gm", "dc", "gm_ms", "Gm", "mS", True),
    Figure("current", "dc", "supply_ua", "supply current", "uA", True),
    Figure("cm_error", "dc", "cm_error_mv", "CM error", "mV", False),
    Figure("rout", "dc", "rout_kohm", "Rout", "kohm", True),
    Figure("hd3", "hd3", "hd3_pct", "HD3", "%", True),
    Figure("pm", "loop", "pm_deg", "CMFB phase margin", "deg", False),
    Figure("crossing", "loop", "crossing_mhz", "CMFB crossover", "MHz", True),
    Figure("overshoot", "step", "overshoot_pct", "CM step overshoot", "%", False),
    Figure("settling", "step", "settling_ns", "CM step settling", "ns", True),
    Figure("step", "step", "change_mv", "CM step change", "mV", False),
)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def load(path, label):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{label} figures {path} are missing")
    try:
        figures = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CompareError(f"{label} figures {path} are not JSON ({error})") from None
    if not isinstance(figures, dict):
        raise CompareError(f"{label} figures {path} are not a JSON object")
    generated = figures.get("generated")
    if not isinstance(generated, str) or not generated.strip():
        raise CompareError(f"{label} figures {path} do not name the command that made them")
    if not isinstance(figures.get("corners"), dict):
        raise CompareError(f"{label} figures {path} hold no corners")
    if ("extracted" in figures) != (label == "extracted"):
        made = "an extracted" if "extracted" in figures else "a schematic"
        raise CompareError(f"{label} figures {path} come from {made} run ({generated})")
    return figures


def number(figures, corner, figure, label):
    try:
        value = figures["corners"][corner][figure.bench][figure.field]
    except KeyError:
        raise CompareError(f"{label} figures hold no {figure.bench}.{figure.field} at {corner}") from None
    except TypeError:
        raise CompareError(f"{label} figures at {corner} are not laid out by bench") from None
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CompareError(f"{label} {figure.bench}.{figure.field} at {corner} is {value!r}, not a number")
    return float(value)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def compare(schematic, extracted, corners=tuple(corner.name for corner in bench.CORNERS)):
    """Per corner and figure: schematic, extracted and their gap; every corner and figure must be there."""
    if schematic.get("record") != extracted.get("record"):
        raise CompareError(f"the runs used different sizing records ({schematic.get('record')} against "
                           f"{extracted.get('record')})")
    for label, figures in (("schematic", schematic), ("extracted", extracted)):
        absent = [corner for corner in corners if corner not in figures["corners"]]
        if absent:
            raise CompareError(f"{label} figures hold no corner {', '.join(absent)}")
    rows = {}
    for corner in corners:
        row = {}
        for figure in FIGURES:
            drawn = number(schematic, corner, figure, "schematic")
            built = number(extracted, corner, figure, "extracted")
            if figure.relative:
                if not drawn > 0:
                    raise CompareError(f"schematic {figure.label} at {corner} is {drawn}, so no relative gap exists")
                gap = (built - drawn) / drawn
            else:
                gap = built - drawn
            row[figure.key] = {"schematic": drawn, "extracted": built, "gap": gap}
        rows[corner] = row
    return rows


def misses(rows, limits=LIMITS, margin=PHASE_MARGIN_MIN):
    found = []
    names = {figure.key: figure for figure in FIGURES}
    for corner, row in rows.items():
        for key, limit in limits.items():
            entry, figure = row[key], names[key]
            if abs(entry["gap"]) > limit:
                found.append(f"{figure.label} at {corner}: extracted {entry['extracted']:.4g} {figure.unit} against "
                             f"schematic {entry['schematic']:.4g} {figure.unit}, {100 * entry['gap']:+.2f} %, "
                             f"outside +/-{100 * limit:g} %")
        if row["pm"]["extracted"] < margin:
            found.append(f"CMFB phase margin at {corner}: extracted {row['pm']['extracted']:.1f} deg, below "
                         f"{margin:g} deg")
    return found


def table(rows, schematic, extracted):
    lines = [f"schematic: {schematic['generated']}", f"extracted: {extracted['generated']}", ""]
    lines.append(f"{'corner':8} {'figure':20} {'unit':>5} {'schematic':>10} {'extracted':>10} {'gap':>9}")
    for corner, row in rows.items():
        for figure in FIGURES:
            entry = row[figure.key]
            gap = f"{100 * entry['gap']:+8.2f}%" if figure.relative else f"{entry['gap']:+9.3f}"
            lines.append(f"{corner:8} {figure.label:20} {figure.unit:>5} {entry['schematic']:10.4g} "
                         f"{entry['extracted']:10.4g} {gap}")
    lines.append("")
    lines.append(f"limits: Gm {100 * LIMITS['gm']:g} %, current {100 * LIMITS['current']:g} %, "
                 f"HD3 {100 * LIMITS['hd3']:g} % of the schematic; extracted phase margin at least "
                 f"{PHASE_MARGIN_MIN:g} deg; gaps not in % are differences in the figure's unit")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="gm-stage figures of the schematic and the "
                                                               "extracted netlist side by side.")
    parser.add_argument("--schematic", default=SCHEMATIC, help="figures of the schematic run (JSON)")
    parser.add_argument("--extracted", default=EXTRACTED, help="figures of the extracted run (JSON)")
    parser.add_argument("--report", default=REPORT, help="write the comparison here (JSON)")
    args = parser.parse_args(argv)
    try:
        schematic = load(args.schematic, "schematic")
        extracted = load(args.extracted, "extracted")
        rows = compare(schematic, extracted)
    except CompareError as error:
        print(f"ERROR {error}")
        return UNREADABLE
    missed = misses(rows)
    print(table(rows, schematic, extracted))
    for reason in missed:
        print(f"MISS {reason}")
    path = Path(args.report)
    path.parent.mkdir(parents=True, exist_ok=True)
    report = {"generated": f"{COMMAND} {' '.join(argv if argv is not None else sys.argv[1:])}".strip(),
              "schematic": {"figures": str(args.schematic), "generated": schematic["generated"]},
              "extracted": {"figures": str(args.extracted), "generated": extracted["generated"],
                            "netlist": extracted["extracted"].get("netlist")
                            if isinstance(extracted["extracted"], dict) else None},
              "limits": {**LIMITS, "pm_min_deg": PHASE_MARGIN_MIN}, "corners": rows, "misses": missed}
    path.write_text(json.dumps(report, indent=1, sort_keys=True) + "\n")
    return MISSED if missed else AGREE


if __name__ == "__main__":
    sys.exit(main())
