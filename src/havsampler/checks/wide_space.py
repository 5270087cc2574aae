# ------------------------------------------------------------------------------
# wide_space.py    space beside wide metal lines of a built cell
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from .. import cells as library
from .. import pdk
from . import centroid, run_cells

RULE_LETTERS = "ef"


def rule_name(metal, tier):
    return f"M{metal[-1]}.{RULE_LETTERS[tier]}"


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def violations(path):
    """Every place where a line wider than a rule's width comes too close to other metal over a long run."""
    layout, top = centroid.read_layout(path)
    dbu = layout.dbu
    found = []
    for metal, tiers in pdk.WIDE_METAL_RULES.items():
        index = layout.find_layer(*pdk.LAYERS[metal])
        if index is None:
            continue
        region = kdb.Region(top.begin_shapes_rec(index)).merged()
        for tier, (wider, longer, space) in enumerate(tiers):
            # Opening by half the width keeps only what is wider than it, so a
            # line of exactly that width is not wide, as the rule reads.
            half = int(round(wider / dbu / 2))
            wide = region.sized(-half).sized(half).sized(1)
            if wide.is_empty():
                continue
            pairs = region.space_check(int(round(space / dbu)), False, kdb.Metrics.Euclidian, None,
                                       int(round(longer / dbu)) + 1, None)
            for pair in pairs.each():
                if all(kdb.Edges([edge]).inside_part(wide).is_empty() for edge in (pair.first, pair.second)):
                    continue
                box = pair.bbox()
                found.append((rule_name(metal, tier), round((box.left + box.right) / 2 * dbu, 4),
                              round((box.bottom + box.top) / 2 * dbu, 4), round(pair.distance() * dbu, 4), space))
    return sorted(found)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the space beside wide metal lines (M1.e, M1.f, Mn.e, "
                                                 "Mn.f) in built cells.")
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell of the library)")
    parser.add_argument("--build", default="build", help="build folder with gds/")
    args = parser.parse_args(argv)

    def check_cell(name):
        found = violations(Path(args.build) / "gds" / f"{name}.gds")
        return [f"{rule} {distance:g} um at ({x:g}, {y:g}) against {space:g} um"
                for rule, x, y, distance, space in found]

    return 1 if run_cells(args.cells or list(library.CELLS), check_cell, "WIDE SPACE") else 0


if __name__ == "__main__":
    sys.exit(main())
