# ------------------------------------------------------------------------------
# cells.py    the signed-off cell list and its build
# ------------------------------------------------------------------------------

import argparse
import inspect
import json
import sys
from pathlib import Path

from .blocks import clock_layout, gm_stage_layout
from .blocks.pair_cells import CMFB_PAIR, INPUT_PAIR
from .measure import driver_edge, switch_ron
from .primitives import capacitor_array, cascode_mirror, differential_pair, driver, guard_ring, transmission_gate

# Cs = 4 units of 14.09 um (about 300 fF each) per group, P and N of one
# capacitor sharing a column pair.
FILTER_ARRAY = capacitor_array.CapacitorArrayParams(
    name="cap_array_filter",
    groups=(("cs1p", 4), ("cs1n", 4), ("cs2p", 4), ("cs2n", 4), ("covp", 4), ("covn", 4)),
    rows=4, columns=6, unit_side=14.09, bottom="vss", ring=True)

PAIR_ARRAY = capacitor_array.CapacitorArrayParams(
    name="cap_array_pair",
    groups=(("ca", 4), ("cb", 4)),
    rows=2, columns=4, unit_side=11.5, bottom="vss", ring=True)

RING = guard_ring.GuardRingParams(name="guard_ring_ptap", inner_width=20.0, inner_height=20.0)

# folded-cascode NMOS current sink, 10 uA in and about 100 uA out
SINK_MIRROR = cascode_mirror.CascodeMirrorParams(
    name="cascode_mirror_sink", kind="nmos", finger_width=1.0,
    mirror_length=1.0, cascode_length=0.5, reference_fingers=2, output_fingers=20)

# PMOS sources of the folded branches, 1:4
SOURCE_MIRROR = cascode_mirror.CascodeMirrorParams(
    name="cascode_mirror_source", kind="pmos", finger_width=2.0,
    mirror_length=1.0, cascode_length=0.5, reference_fingers=2, output_fingers=8)

# the gate netlist of rtl/clock_generator.v in fifteen rows of kit cells; the
# output gates, the clock taps and the gates loading the integration phases
# take twelve rows of their own, each ending at the outputs' edge, and the latches
# of the slot state are placed for short nets in the three rows between
CLOCK_PINNED = (
    (0,  ("u_reset12_b", "u_reset12")),
    (1,  ("u_held1", "u_reset1_b", "u_reset1")),
    (2,  ("u_held2", "u_reset2_b", "u_reset2")),
    (3,  ("u_clk_b", "u_clk_late", "u_clk_late_b", "u_clk_slow", "u_hold")),
    (4,  ("u_odd", "u_intov_copy", "u_intov_b", "u_intov")),
    (5,  ("u_valid_b", "u_valid", "u_int1_b", "u_int1")),
    (6,  ("u_int2_next_off", "u_int2_b", "u_int2")),
    (7,  ("u_make_early", "u_make_early_b", "u_make")),
    (11, ("u_share12_b", "u_share12")),
    (12, ("u_share1_b", "u_share1")),
    (13, ("u_share2_b", "u_share2")),
    (14, ("u_strobe_b", "u_strobe")),
)
CLOCK = clock_layout.ClockLayoutParams(name="clock_generator", netlist="rtl/clock_generator.v", rows=15,
                                       pinned=CLOCK_PINNED)


def gm_stage(record, device_folder="build/devices"):
    """The gm-stage from its sizing record."""
    return gm_stage_layout.generate(gm_stage_layout.GmStageLayoutParams(record=record), device_folder=device_folder)


CELLS = {
    "cap_array_filter": (capacitor_array.generate, FILTER_ARRAY),
    "cap_array_pair":   (capacitor_array.generate, PAIR_ARRAY),
    "guard_ring_ptap":  (guard_ring.generate, RING),
    "differential_pair_input": (differential_pair.generate, INPUT_PAIR),
    "differential_pair_cmfb":  (differential_pair.generate, CMFB_PAIR),
    "cascode_mirror_sink":     (cascode_mirror.generate, SINK_MIRROR),
    "cascode_mirror_source":   (cascode_mirror.generate, SOURCE_MIRROR),
    "switch_pair_reset":       (transmission_gate.generate, switch_ron.RESET),
    "switch_pair_share":       (transmission_gate.generate, switch_ron.SHARE),
    "switch_pair_integrate":   (transmission_gate.generate, switch_ron.INTEGRATE),
    "driver_integrate":        (driver.generate, driver_edge.INTEGRATE),
    "driver_share":            (driver.generate, driver_edge.SHARE),
    "driver_reset":            (driver.generate, driver_edge.RESET),
    "driver_reset_double":     (driver.generate, driver_edge.RESET_DOUBLE),
    "clock_generator":         (clock_layout.generate, CLOCK),
    "gm_stage":                (gm_stage, "build/sizing/record.json"),
}


def build(names, folder, params_of=None):
    """Build NAMES into FOLDER; PARAMS_OF replaces the parameters of some cells."""
    folder = Path(folder)
    built = {}
    for name in names:
        if name not in CELLS:
            raise SystemExit(f"unknown cell {name}; known: {', '.join(CELLS)}")
        generator, params = CELLS[name]
        params = (params_of or {}).get(name, params)
        if "device_folder" in inspect.signature(generator).parameters:
            primitive = generator(params, device_folder=folder / "devices")
        else:
            primitive = generator(params)
        primitive.write_gds(folder / "gds" / f"{name}.gds")
        primitive.write_spice(folder / "netlist" / f"{name}.spice")
        (folder / "facts").mkdir(parents=True, exist_ok=True)
        (folder / "facts" / f"{name}.json").write_text(json.dumps(
            {"ports": primitive.ports, **primitive.facts}, indent=1, sort_keys=True) + "\n")
        built[name] = primitive
        print(f"built {name}: {len(primitive.ports)} ports, {primitive.facts.get('area_um2', 0):.0f} um2")
    return built


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the layouts and netlists of the library's cells.")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default="build", help="build folder")
    args = parser.parse_args(argv)
    build(args.cells or list(CELLS), args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
