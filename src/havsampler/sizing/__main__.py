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
             "simulated noise factor, doubled for the differential output; resets and splits kT/(2 C) per "
             "side; the reset charge of the readout node and of the receiver's load shared with 2 C. C is one "
             "capacitor as drawn: the extracted array group with the far side of its integration, share and "
             "reset switches. Every term and the signal are given on the readout node, scaled by the simulated "
             "share gain, and the receiver's own kT/C_L at the fall of strobe is given apart. Capacitances from "
             "signoff's extraction of the cells at the corner signoff pairs with each MOS corner (drawn).",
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
    gm_stage.check_gm({corner: pairs[corner]["gm_ms"] * 1e-3 for corner in stage.corners}, targets)
    gm_stage.check_gm({corner: simulated[corner]["gm_ms"] * 1e-3 for corner in stage.corners}, targets)
    sat_corner, sat_device, sat_margin = gm_stage.check_margins(
        {corner: gm_stage.saturation(stage, simulated[corner]) for corner in stage.corners})
    cm_corner, cm_error = gm_stage.check_cm({c: s["cm_error_mv"] * 1e-3 for c, s in simulated.items()}, targets)
    peak_corner, peak = gm_stage.worst({c: p["peak_ua"] * 1e-6 for c, p in pairs.items()}, lowest=False)
    gm_stage.check_branch(stage.choices.branch_current, peak, targets)

    # unit capacitor
    units = noise.choose_units(peak, rout, targets.swing)
    capacitance = units * noise.unit_capacitance()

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
                     "reason": gm_stage.HELD_REASON if stage.choices.held else None},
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
            "swing_mv": round(noise.swing(peak, units * noise.unit_capacitance(corner="bcs")) * 1e3, 1),
            "leak_pct": round(100 * noise.leak(rout, units * noise.unit_capacitance(corner="bcs")), 3),
            "peak_ua": round(peak * 1e6, 3),
            "rout_kohm": round(rout / 1e3, 1),
        },
        "tables": {"folder": str(folder / "tables"),
                   "device_seconds": None if table_seconds is None else round(table_seconds, 2),
                   "pair_seconds": round(pair_seconds, 2)},
    }
    (folder / "record.json").write_text(json.dumps(record, indent=1) + "\n")
    (folder / "gm_stage.spice").write_text(f"* gm-stage sized by {command}; do not edit\n"
                                           + gm_stage.netlist(stage))
    return record


# ------------------------------------------------------------------------------
# Noise budget on the drawn capacitances
# ------------------------------------------------------------------------------

DRAWN = ("array_f", "capacitor_switches_f", "capacitance_f", "readout_f", "load_f", "output_switches_f", "cp_f",
         "closed_share_f", "share_gain", "share_gain_formula")


def drawn(nodes, corners):
    """The drawn capacitances and share gain of every corner of the record, from the node figures."""
    if not isinstance(nodes, dict) or not isinstance(nodes.get("corners"), dict):
        raise noise.NoiseError("the node figures hold no corners")
    rows = {}
    for corner in corners:
        row = nodes["corners"].get(corner)
        if not isinstance(row, dict):
            raise noise.NoiseError(f"the node figures hold no corner {corner}")
        values = {}
        for key in (*DRAWN, "output_f"):
            if key not in row:
                raise noise.NoiseError(f"{corner}: the node figures give no {key}")
        for key in DRAWN:
            values[key] = noise.positive(f"{corner}: {key}", row[key])
        output = row["output_f"]
        if not isinstance(output, dict) or sorted(output) != ["voutn", "voutp"]:
            raise noise.NoiseError(f"{corner}: the node figures give no output capacitance of voutp and voutn")
        values["output_f"] = max(noise.positive(f"{corner}: output of {net}", value) for net, value in output.items())
        rows[corner] = values
    return rows


def budget(folder, nodes_path, command=gmid.COMMAND):
    """The noise budget of the record in FOLDER on the capacitances of NODES_PATH; returns the record."""
    folder, nodes_path = Path(folder), Path(nodes_path)
    path = folder / "record.json"
    for source in (path, nodes_path):
        if not source.is_file():
            raise noise.NoiseError(f"{source} is missing")
    try:
        record, nodes = json.loads(path.read_text()), json.loads(nodes_path.read_text())
    except json.JSONDecodeError as error:
        raise noise.NoiseError(f"cannot read the record or the node figures: {error}") from None
    try:
        amplitude = record["targets"]["amplitude"]
        capacitor = record["capacitor"]
        units = capacitor["units"]
        stage = {corner: (figures["simulated"]["gm_ms"] * 1e-3, figures["simulated"]["noise_factor"])
                 for corner, figures in record["corners"].items()}
    except (KeyError, TypeError) as error:
        raise noise.NoiseError(f"{path}: the record gives no {error}; size the stage first") from None
    rows = drawn(nodes, stage)
    check = nodes.get("check")
    if not isinstance(check, dict) or not {"readout_gap", "output_gap", "share_gain_gap"} <= set(check):
        raise noise.NoiseError(f"{nodes_path}: the node figures hold no check of their second methods")

    budgets = {}
    for corner, (gm, factor) in stage.items():
        row = rows[corner]
        budgets[corner] = noise.budget(gm, factor, row["capacitance_f"], gmid.CORNERS[corner][1], amplitude,
                                       row["readout_f"], row["load_f"], row["share_gain"])
    snr_corner, snr = gm_stage.worst({corner: figures.snr_db for corner, figures in budgets.items()})
    received_corner, received = gm_stage.worst({corner: figures.snr_receiver_db
                                                for corner, figures in budgets.items()})
    cp_corner, cp = noise.worst_cp({corner: row["cp_f"] / row["array_f"] for corner, row in rows.items()})

    # the same switches and readout node on other unit counts, at tt_27
    trade = {}
    if "tt_27" in rows:
        row, (gm, factor) = rows["tt_27"], stage["tt_27"]
        for count in range(1, noise.UNITS_MAX + 1):
            capacitance = count * row["array_f"] / units + row["capacitor_switches_f"]
            trial = noise.budget(gm, factor, capacitance, 27.0, amplitude, row["readout_f"], row["load_f"])
            bcs = count * noise.unit_capacitance(corner="bcs")
            trade[str(count)] = {"cs_ff": round(capacitance * 1e15, 2), "snr_tt_db": round(trial.snr_db, 2),
                            "cp_pct": round(100 * row["cp_f"] * units / (count * row["array_f"]), 2),
                            "swing_mv": round(noise.swing(capacitor["peak_ua"] * 1e-6, bcs) * 1e3, 1),
                            "leak_pct": round(100 * noise.leak(capacitor["rout_kohm"] * 1e3, bcs), 3)}

    for corner, figures in budgets.items():
        record["corners"][corner]["noise"] = {key: round(value, 4) for key, value in figures.record().items()}
    capacitor["drawn"] = {corner: {**{key.removesuffix("_f") + ("_ff" if key.endswith("_f") else ""):
                                      round(value * 1e15, 2) if key.endswith("_f") else round(value, 4)
                                      for key, value in row.items()},
                                   "cp_pct": round(100 * row["cp_f"] / row["array_f"], 2)}
                          for corner, row in rows.items()}
    capacitor["snr_db"] = {"corner": snr_corner, "value": round(snr, 2)}
    capacitor["snr_receiver_db"] = {"corner": received_corner, "value": round(received, 2)}
    capacitor["cp_pct"] = {"corner": cp_corner, "value": round(100 * cp, 2), "limit": 100 * noise.CP_MAX}
    capacitor["trade"] = trade
    record["budget"] = {"generated": f"{command} (havsampler.sizing); do not edit", "nodes": str(nodes_path),
                        "nodes_generated": nodes.get("generated"), "check": check}
    path.write_text(json.dumps(record, indent=1) + "\n")
    return record


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(record):
    summary, capacitor = record["summary"], record["capacitor"]
    lines = [f"{'corner':8} {'Gm mS':>7} {'gm/Id':>6} {'HD3 %':>6} {'stage':>6} {'Rout k':>7} {'I uA':>6} "
             f"{'CM mV':>6} {'F':>5}"]
    for corner, figures in record["corners"].items():
        p, s = figures["predicted"], figures["simulated"]
        lines.append(f"{corner:8} {s['gm_ms']:7.4f} {p['pair_gm_id']:6.2f} {p['hd3_pct']:6.3f} {s['hd3_pct']:6.3f} "
                     f"{s['rout_kohm']:7.0f} {s['supply_ua']:6.1f} {s['cm_error_mv']:6.1f} "
                     f"{s['noise_factor']:5.2f}")
    lines.append(f"Cs {capacitor['cs_ff']:.1f} fF from {capacitor['units']} units of {capacitor['unit_ff']:.2f} fF, "
                 f"swing {capacitor['swing_mv']} mV and leak {capacitor['leak_pct']} % at cap_bcs")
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


def budget_report(record):
    capacitor = record["capacitor"]
    lines = [f"{'corner':8} {'C fF':>7} {'Cro fF':>7} {'CL fF':>6} {'gain':>6} {'int uV':>7} {'reset':>6} "
             f"{'readout':>7} {'total':>6} {'signal':>7} {'SNR dB':>7} {'CL uV':>6} {'with CL':>7} {'Cp fF':>6} "
             f"{'Cp/Cs %':>7}"]
    for corner, figures in record["corners"].items():
        n, d = figures["noise"], capacitor["drawn"][corner]
        lines.append(f"{corner:8} {d['capacitance_ff']:7.1f} {d['readout_ff']:7.1f} {d['load_ff']:6.0f} "
                     f"{n['share_gain']:6.4f} {n['integration_uv']:7.1f} {n['reset_uv']:6.1f} {n['readout_uv']:7.1f} "
                     f"{n['total_uv']:6.1f} {n['signal_mv']:7.2f} {n['snr_db']:7.2f} {n['receiver_uv']:6.1f} "
                     f"{n['snr_receiver_db']:7.2f} {d['cp_ff']:6.1f} {d['cp_pct']:7.2f}")
    lines.append(f"noise and signal on the readout node, 80 mV peak differential in; worst SNR "
                 f"{capacitor['snr_db']['value']:.2f} dB at {capacitor['snr_db']['corner']}, "
                 f"{capacitor['snr_receiver_db']['value']:.2f} dB at {capacitor['snr_receiver_db']['corner']} with "
                 f"the receiver's kT/C_L")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=gmid.COMMAND, description="gm/Id tables, gm-stage sizing and noise budget.")
    parser.add_argument("--folder", default=FOLDER, help="run folders, tables and the record")
    parser.add_argument("--tables-only", action="store_true", help="write the device tables and stop")
    parser.add_argument("--step", type=float, default=gmid.STEP, help="gate sweep step in V")
    parser.add_argument("--tables", help="write the device tables here instead of FOLDER/tables")
    parser.add_argument("--budget", help="add the noise budget on these node figures to FOLDER/record.json")
    args = parser.parse_args(argv)
    command = " ".join([gmid.COMMAND, *argv])
    if args.budget:
        return budget_main(args.folder, args.budget, command)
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


def budget_main(folder, nodes, command):
    """Exit 1 on a MISS line, a listed miss; 2 when the budget cannot be made."""
    try:
        record = budget(folder, nodes, command)
    except (gm_stage.SizingError, noise.NoiseError) as error:
        print(f"ERROR {error}")
        return 2
    print(budget_report(record))
    print(f"record: {Path(folder) / 'record.json'}")
    cp = record["capacitor"]["cp_pct"]
    if noise.cp_missed(cp["value"] / 100):
        print(f"MISS Cp is {cp['value']:.2f} % of Cs at {cp['corner']}, above {cp['limit']:g} %")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
