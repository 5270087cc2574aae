# ------------------------------------------------------------------------------
# __main__.py    gm/Id tables, gm-stage sizing record and noise budget
# ------------------------------------------------------------------------------

import argparse
import json
import sys
import time
from pathlib import Path

from .. import pdk
from . import gm_stage, gmid, noise

FOLDER = "build/sizing"

NOTES = {
    "predicted": "From the device tables at |Vds| = 0.6 V and from the pair bench (ideal tail, drains at the "
                 "simulated fold node). Table margins count the target margin; rout_table_kohm uses table "
                 "conductances and reads high against the stage check.",
    "simulated": "From the stage check of every sized device: outputs free for cm and supply, held at vcm for "
                 "Gm, output resistance, noise factor, margins and the transfer.",
    "fingers": "Each mirror (devices of one kind, length and family whose gates and sources share nets) is "
               "drawn in the widest fingers up to finger_max_um that keep its ratios: its unit fingers are "
               "merged by one factor. A mirror with unit_fingers true keeps them for the reason given. Every "
               "other device except the pairs and the held ones takes the fewest fingers of its width on the "
               "5 nm grid, and width_steps lists the widths that the grid moved.",
    "noise": "Integration term of equation 3.8 of the thesis (Section III.C) for one side, with that side's "
             "simulated noise factor, doubled for the differential output; resets and splits kT/(2 Cs) per "
             "side; readout node reset shared with 2 Cs. Capacitors at the corner signoff pairs with each "
             "MOS corner.",
}

# capacitor corner that signoff pairs with each MOS corner
CAPACITOR_CORNER = {corner: section.removeprefix("cap_") for corner, section in gmid.CAPACITORS.items()}


def tables(folder, step=gmid.STEP, destination=None, command=gmid.COMMAND):
    started = time.monotonic()
    paths = []
    for corner in gmid.CORNERS:
        paths += gmid.device_tables(corner, folder, step=step, tables=destination, command=command)
    return paths, time.monotonic() - started


def pair_figures(stage, simulated, folder, command=gmid.COMMAND):
    """Gm, HD3 and peak current of the pair bench at every corner, drains at the simulated fold node."""
    figures = {}
    amplitude = stage.targets.amplitude
    for corner in stage.corners:
        bench = stage.pair_bench(corner, simulated[corner]["nodes_v"]["fa"])
        path = gmid.pair_table(corner, bench, folder, command)
        curve = gmid.read_pair(path)
        vid, iout = curve["vid"], curve["iout"]
        ends = abs(gmid.interpolate([-amplitude, amplitude], vid, iout))
        figures[corner] = {
            "gm_ms": gmid.slope(vid, iout) * 1e3,
            "hd3_pct": 100 * gmid.hd3(vid, iout, amplitude),
            "peak_ua": float(max(ends)) / 2 * 1e6,
            "source_v": float(gmid.interpolate(0.0, vid, curve["vs"])[0]),
            "table": str(path),
        }
    return figures


def size(folder, table_seconds=None, command=gmid.COMMAND):
    folder = Path(folder)
    targets = gm_stage.Targets()
    loaded = gmid.load_tables(folder / "tables")
    stage = gm_stage.size(loaded, targets)
    simulated = gm_stage.tune(stage, folder / "runs" / "stage")
    started = time.monotonic()
    pairs = pair_figures(stage, simulated, folder, command)
    pair_seconds = time.monotonic() - started

    # limits
    pair_gm_id = stage.point("M1a", gm_stage.PAIR_CORNER)["gm_id"]
    gm_stage.check_pair(pair_gm_id, targets)
    gm_stage.check_pair(pairs[gm_stage.PAIR_CORNER]["gm_ms"] * 1e-3 / stage.device("M1a").current, targets)
    gm_stage.check_current(stage.supply_current(), targets)
    supply_corner, supply = gm_stage.worst({c: s["supply_ua"] * 1e-6 for c, s in simulated.items()}, lowest=False)
    gm_stage.check_current(supply, targets)
    rout_corner, rout = gm_stage.check_rout({c: s["rout_kohm"] * 1e3 for c, s in simulated.items()}, targets)
    nominal = gm_stage.GM_CORNER
    gm_stage.check_gm({nominal: pairs[nominal]["gm_ms"] * 1e-3}, targets)
    gm_stage.check_gm({nominal: simulated[nominal]["gm_ms"] * 1e-3}, targets)
    sat_corner, sat_device, sat_margin = gm_stage.check_margins(
        {corner: gm_stage.saturation(stage, simulated[corner]) for corner in stage.corners})
    cm_corner, cm_error = gm_stage.check_cm({c: s["cm_error_mv"] * 1e-3 for c, s in simulated.items()}, targets)
    peak_corner, peak = gm_stage.worst({c: p["peak_ua"] * 1e-6 for c, p in pairs.items()}, lowest=False)
    gm_stage.check_branch(stage.choices.branch_current, peak, targets)

    # unit capacitor and noise
    units = noise.choose_units(peak, rout, targets.swing)
    capacitance = units * noise.unit_capacitance()
    budgets = {}
    for corner in stage.corners:
        scaled = units * noise.unit_capacitance(corner=CAPACITOR_CORNER[corner])
        budgets[corner] = noise.budget(simulated[corner]["gm_ms"] * 1e-3, simulated[corner]["noise_factor"],
                                       scaled, gmid.CORNERS[corner][1], targets.amplitude)
    snr_corner, snr = gm_stage.worst({corner: budget.snr_db for corner, budget in budgets.items()})
    trade = {}
    for count in range(1, noise.UNITS_MAX + 1):
        trial = noise.budget(simulated["tt_27"]["gm_ms"] * 1e-3, simulated["tt_27"]["noise_factor"],
                             count * noise.unit_capacitance(), 27.0, targets.amplitude)
        bcs = count * noise.unit_capacitance(corner="bcs")
        trade[count] = {"cs_ff": round(trial.capacitance * 1e15, 2), "snr_tt_db": round(trial.snr_db, 2),
                        "swing_mv": round(noise.swing(peak, bcs) * 1e3, 1),
                        "leak_pct": round(100 * noise.leak(rout, bcs), 3)}

    corners = {}
    for corner in stage.corners:
        margins, nodes = stage.headroom(corner)
        corners[corner] = {
            "predicted": {
                "pair_gm_id": round(stage.point("M1a", corner)["gm_id"], 3),
                "gm_ms": round(pairs[corner]["gm_ms"], 4),
                "hd3_pct": round(pairs[corner]["hd3_pct"], 4),
                "peak_ua": round(pairs[corner]["peak_ua"], 3),
                "tail_headroom_v": round(targets.vdd - pairs[corner]["source_v"], 4),
                "rout_table_kohm": round(stage.rout(corner) / 1e3, 1),
                "noise_factor": round(stage.noise_factor(corner), 3),
                "margins_mv": {name: round(value * 1e3, 1) for name, value in margins.items()},
                "nodes_v": {name: round(value, 4) for name, value in nodes.items()},
            },
            "simulated": {key: (round(value, 4) if isinstance(value, float) else value)
                          for key, value in simulated[corner].items()},
            "noise": {key: round(value, 3) for key, value in budgets[corner].record().items()},
        }

    record = {
        "generated": f"{command} (havsampler.sizing); do not edit",
        "kit": pdk.KIT,
        "notes": NOTES,
        "targets": {key: value for key, value in vars(targets).items()},
        "topology": gm_stage.TOPOLOGY,
        "devices": [device.record() for device in stage.devices],
        "fingers": {
            "finger_max_um": gm_stage.FINGER_MAX,
            "total": sum(device.fingers for device in stage.devices),
            "unit_fingers": sum(device.fingers for device in stage.sized),
            "mirrors": [mirror.record() for mirror in stage.mirrors],
            "width_steps": stage.steps,
            "held": {"devices": {name: stage.device(name).fingers for name in stage.choices.held},
                     "reason": gm_stage.HELD_REASON},
        },
        "corners": corners,
        "summary": {
            "nominal_current_ua": round(stage.supply_current() * 1e6, 2),
            "supply_ua": {"corner": supply_corner, "value": round(supply * 1e6, 2)},
            "rout_kohm": {"corner": rout_corner, "value": round(rout / 1e3, 1)},
            "saturation_mv": {"corner": sat_corner, "device": sat_device, "value": round(sat_margin * 1e3, 1)},
            "cm_error_mv": {"corner": cm_corner, "value": round(cm_error * 1e3, 3)},
            "peak_ua": {"corner": peak_corner, "value": round(peak * 1e6, 3)},
            "pair_gm_id_ff_m40": round(pair_gm_id, 3),
            "tail_headroom_ss_m40_v": corners["ss_m40"]["predicted"]["tail_headroom_v"] if "ss_m40" in corners
            else None,
            "tail_margin_ss_m40_mv": simulated["ss_m40"]["margins_mv"]["M0"] if "ss_m40" in simulated else None,
        },
        "capacitor": {
            "unit_side_um": noise.UNIT_SIDE, "unit_ff": round(noise.unit_capacitance() * 1e15, 3),
            "units": units, "cs_ff": round(capacitance * 1e15, 2),
            "cs_bcs_ff": round(units * noise.unit_capacitance(corner="bcs") * 1e15, 2),
            "readout_ff": noise.READOUT * 1e15,
            "swing_mv": round(noise.swing(peak, units * noise.unit_capacitance(corner="bcs")) * 1e3, 1),
            "leak_pct": round(100 * noise.leak(rout, units * noise.unit_capacitance(corner="bcs")), 3),
            "snr_db": {"corner": snr_corner, "value": round(snr, 2)},
            "trade": trade,
        },
        "tables": {"folder": str(folder / "tables"),
                   "device_seconds": None if table_seconds is None else round(table_seconds, 2),
                   "pair_seconds": round(pair_seconds, 2)},
    }
    (folder / "record.json").write_text(json.dumps(record, indent=1) + "\n")
    (folder / "gm_stage.spice").write_text(f"* gm-stage sized by {command}; do not edit\n"
                                           + gm_stage.netlist(stage))
    return record


def report(record):
    summary, capacitor = record["summary"], record["capacitor"]
    lines = [f"{'corner':8} {'Gm mS':>7} {'gm/Id':>6} {'HD3 %':>6} {'stage':>6} {'Rout k':>7} {'I uA':>6} "
             f"{'CM mV':>6} {'F':>5} {'SNR dB':>7}"]
    for corner, figures in record["corners"].items():
        p, s, n = figures["predicted"], figures["simulated"], figures["noise"]
        lines.append(f"{corner:8} {s['gm_ms']:7.4f} {p['pair_gm_id']:6.2f} {p['hd3_pct']:6.3f} {s['hd3_pct']:6.3f} "
                     f"{s['rout_kohm']:7.0f} {s['supply_ua']:6.1f} {s['cm_error_mv']:6.1f} "
                     f"{s['noise_factor']:5.2f} {n['snr_db']:7.2f}")
    lines.append(f"Cs {capacitor['cs_ff']:.1f} fF from {capacitor['units']} units of {capacitor['unit_ff']:.2f} fF, "
                 f"worst SNR {capacitor['snr_db']['value']:.2f} dB at {capacitor['snr_db']['corner']} "
                 f"(80 mV peak)")
    lines.append(f"tail headroom at ss_m40 {summary['tail_headroom_ss_m40_v']} V, "
                 f"tail margin {summary['tail_margin_ss_m40_mv']} mV")
    fingers = record["fingers"]
    lines.append(f"fingers: {fingers['total']} merged from {fingers['unit_fingers']} unit fingers")
    for mirror in fingers["mirrors"]:
        if mirror["unit_fingers"]:
            lines.append(f"  unit fingers kept in {', '.join(mirror['devices'])}: {mirror['reason']}")
    if fingers["held"]["devices"]:
        lines.append(f"  unit fingers held in {', '.join(fingers['held']['devices'])}: {fingers['held']['reason']}")
    for step in fingers["width_steps"]:
        lines.append(f"  {step['device']} moved from {step['sized_w_um']:g} to {step['w_um']:g} um by the grid")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=gmid.COMMAND, description="gm/Id tables, gm-stage sizing and noise budget.")
    parser.add_argument("--folder", default=FOLDER, help="run folders, tables and the record")
    parser.add_argument("--tables-only", action="store_true", help="write the device tables and stop")
    parser.add_argument("--step", type=float, default=gmid.STEP, help="gate sweep step in V")
    parser.add_argument("--tables", help="write the device tables here instead of FOLDER/tables")
    args = parser.parse_args(argv)
    command = " ".join([gmid.COMMAND, *argv])
    try:
        paths, seconds = tables(args.folder, args.step, args.tables, command)
        print(f"tables: {len(paths)} files in {seconds:.1f} s")
        if args.tables_only:
            return 0
        if args.tables:
            raise gm_stage.SizingError("--tables only goes with --tables-only; sizing reads FOLDER/tables")
        record = size(args.folder, seconds, command)
    except (gmid.TableError, gm_stage.SizingError, noise.NoiseError, pdk.KitError) as error:
        print(f"ERROR {error}")
        return 1
    print(report(record))
    print(f"record: {Path(args.folder) / 'record.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
