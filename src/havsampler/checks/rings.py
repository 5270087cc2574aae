# ------------------------------------------------------------------------------
# rings.py    guard ring and dummy ring check of a built cell
# ------------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

import klayout.db as kdb

from .. import cells as library
from .. import pdk
from . import centroid, run_cells
from .centroid import CheckError


# ------------------------------------------------------------------------------
# Layout access
# ------------------------------------------------------------------------------

class Shapes:
    """Merged regions of one built cell, in database units."""

    def __init__(self, path):
        self.path = path
        self.layout, self.top = centroid.read_layout(path)
        self.dbu = self.layout.dbu
        self._cache = {}

    def region(self, name):
        if name not in self._cache:
            number, datatype = pdk.LAYERS[name]
            index = self.layout.find_layer(number, datatype)
            region = kdb.Region()
            if index is not None:
                region = kdb.Region(self.top.begin_shapes_rec(index))
            self._cache[name] = region.merged()
        return self._cache[name]

    def box(self, values):
        x0, y0, x1, y1 = (int(round(value / self.dbu)) for value in values)
        return kdb.Box(x0, y0, x1, y1)


def _closed_loop(region, outer, inner):
    """True where REGION holds one polygon that fills the band from OUTER to INNER and leaves INNER open."""
    band = kdb.Region(outer) - kdb.Region(inner)
    on_band = region & band
    if not (band - on_band).is_empty():
        return False
    if not (region & kdb.Region(inner)).is_empty() and (kdb.Region(inner) - region).is_empty():
        return False
    for polygon in on_band.merged().each():
        if polygon.holes() >= 1:
            return True
    return False


# ------------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------------

def check_ring(shapes, ring):
    """Problems with one expected guard ring; an empty list when it is whole."""
    for key in ("kind", "width", "outer"):
        if key not in ring:
            raise CheckError(f"{shapes.path}: ring description without {key}")
    if ring["kind"] not in ("ptap", "ntap") or len(ring["outer"]) != 4 or ring["width"] <= 0:
        raise CheckError(f"{shapes.path}: ring description {ring} cannot be read")

    x0, y0, x1, y1 = ring["outer"]
    w = ring["width"]
    outer, inner = shapes.box((x0, y0, x1, y1)), shapes.box((x0 + w, y0 + w, x1 - w, y1 - w))
    band = kdb.Region(outer) - kdb.Region(inner)
    where = f"{ring['kind']} ring ({x0:g}, {y0:g}) to ({x1:g}, {y1:g})"

    activ = shapes.region("Activ")
    if (activ & band).is_empty():
        return [f"{where} is missing"]
    problems = []
    for layer in ("Activ", "Metal1"):
        if not _closed_loop(shapes.region(layer), outer, inner):
            problems.append(f"{where} is open on {layer}")

    implant = shapes.region("pSD") & band
    if ring["kind"] == "ptap" and not (band - implant).is_empty():
        problems.append(f"{where} is not covered by pSD")
    if ring["kind"] == "ntap":
        if not implant.is_empty():
            problems.append(f"{where} carries pSD on an ntap ring")
        if not (band - shapes.region("NWell")).is_empty():
            problems.append(f"{where} is not inside NWell")

    contacts = shapes.region("Cont") & band
    sides = {
        "bottom": shapes.box((x0, y0, x1, y0 + w)), "top": shapes.box((x0, y1 - w, x1, y1)),
        "left": shapes.box((x0, y0, x0 + w, y1)), "right": shapes.box((x1 - w, y0, x1, y1)),
    }
    for side, box in sides.items():
        if (contacts & kdb.Region(box)).is_empty():
            problems.append(f"{where} has no contact on its {side} side")
    return problems


def enclosed(shapes, rings):
    """Problems where a MIM or a MOS gate lies outside every ring opening."""
    openings = kdb.Region()
    for ring in rings:
        x0, y0, x1, y1 = ring["outer"]
        w = ring["width"]
        openings.insert(shapes.box((x0 + w, y0 + w, x1 - w, y1 - w)))
    problems = []
    gates = shapes.region("GatPoly") & shapes.region("Activ")
    for name, region in (("MIM", shapes.region("MIM")), ("gate", gates)):
        outside = region - openings
        if not outside.is_empty():
            box = outside.bbox()
            problems.append(f"{name} at ({box.left * shapes.dbu:.3f}, {box.bottom * shapes.dbu:.3f}) "
                            f"lies outside every guard ring")
    return problems


# ------------------------------------------------------------------------------
# Dummy ring
# ------------------------------------------------------------------------------

def check_dummy_ring(path, description):
    """Problems with the dummy ring of a capacitor array; an empty list when it is whole."""
    for key in ("rows", "columns", "bottom"):
        if key not in description:
            raise CheckError(f"{path}: dummy ring description without {key}")
    rows, columns, bottom = description["rows"], description["columns"], description["bottom"]
    if rows < 3 or columns < 3:
        raise CheckError(f"{path}: a dummy ring needs at least 3 by 3 places, not {rows} by {columns}")

    units = centroid.unit_nets(path)
    xs = sorted({round(x, 3) for _, x, _, _ in units})
    ys = sorted({round(y, 3) for _, _, y, _ in units})
    pitch_x = _pitch(xs, columns, path)
    pitch_y = _pitch(ys, rows, path)
    left, bottom_y = min(xs), min(ys)

    grid = {}
    for net, x, y, _ in units:
        column = round((x - left) / pitch_x)
        row = round((y - bottom_y) / pitch_y)
        grid[(row, column)] = net

    problems = []
    edge = [(row, column) for row in range(rows) for column in range(columns)
            if row in (0, rows - 1) or column in (0, columns - 1)]
    for place in edge:
        if place not in grid:
            problems.append(f"dummy unit at row {place[0]}, column {place[1]} is missing")
        elif grid[place] != bottom:
            problems.append(f"unit at row {place[0]}, column {place[1]} is on the array edge but on {grid[place]}")
    for place, net in grid.items():
        if place not in edge and net == bottom:
            problems.append(f"unit at row {place[0]}, column {place[1]} inside the ring is tied to {bottom}")
    extra = [place for place in grid if not (0 <= place[0] < rows and 0 <= place[1] < columns)]
    if extra:
        problems.append(f"{len(extra)} units lie outside the {rows} by {columns} grid")
    return problems


def _pitch(values, count, path):
    if len(values) < 2:
        raise CheckError(f"{path}: the array has fewer than two unit positions along an axis")
    steps = [b - a for a, b in zip(values, values[1:])]
    pitch = min(steps)
    if any(abs(step / pitch - round(step / pitch)) > 1e-3 for step in steps):
        raise CheckError(f"{path}: unit positions do not lie on one pitch")
    if round((values[-1] - values[0]) / pitch) + 1 > count:
        # a lost edge row or column still leaves the span; a wider span means another layout
        raise CheckError(f"{path}: units span more than the {count} places described")
    return pitch


# ------------------------------------------------------------------------------
# Cell and command line
# ------------------------------------------------------------------------------

def check(path, facts):
    """Every problem of the rings that FACTS says the cell carries."""
    rings = facts.get("rings", [])
    dummy = facts.get("dummy_ring")
    if not rings and not dummy:
        raise CheckError(f"{path}: the facts describe no ring to check")
    shapes = Shapes(path)
    problems = []
    for ring in rings:
        problems += check_ring(shapes, ring)
    if rings:
        problems += enclosed(shapes, rings)
    if dummy:
        problems += check_dummy_ring(path, dummy)
    return problems


def read_facts(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such facts file; havsampler.cells.build writes one for each cell it "
                         f"builds (python -m havsampler.cells --out <build folder>)")
    try:
        facts = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CheckError(f"{path}: the facts cannot be read ({error})") from None
    if not isinstance(facts, dict):
        raise CheckError(f"{path}: the facts are not a table")
    return facts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that every guard ring and dummy ring of built cells "
                                                 "is present and closed.")
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell of the library)")
    parser.add_argument("--build", default="build", help="build folder with gds/ and facts/")
    args = parser.parse_args(argv)

    def check_cell(name):
        build = Path(args.build)
        return check(build / "gds" / f"{name}.gds", read_facts(build / "facts" / f"{name}.json"))

    return 1 if run_cells(args.cells or list(library.CELLS), check_cell, "RINGS") else 0


if __name__ == "__main__":
    sys.exit(main())
