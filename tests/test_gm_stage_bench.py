# ------------------------------------------------------------------------------
# test_gm_stage_bench.py    gm-stage bench decks and figure extraction
# ------------------------------------------------------------------------------

import copy
import json
import math

import numpy as np
import pytest

from havsampler.measure import gm_stage_bench as bench

import casebuild

CASES = casebuild.CASES / "gm_stage"
TT, SS, FF, COLD = bench.CORNERS


@pytest.fixture(scope="module")
def record():
    return json.loads((CASES / "record.json").read_text())


def cubic_record(a1, a3, amplitude, cycles=bench.CYCLES, samples=bench.SAMPLES, phase=0.3):
    x = amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + phase)
    return a1 * x + a3 * x ** 3


def pole_pair(frequency, unity=1e7, dc=1e4):
    """T = dc / (1 + s dc / wu) / (1 + s / wu): a 90 degree pole below and a second pole at the unity frequency."""
    s = 2j * np.pi * frequency
    wu = 2 * np.pi * unity
    return dc / (1 + s * dc / wu) / (1 + s / wu)


# ------------------------------------------------------------------------------
# HD3 of the sampled record
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("a3", [-0.02, 0.03])
def test_sampled_cubic_against_closed_form(a3):
    a1, amplitude = 1.0, 0.08
    found = bench.tone_hd3(cubic_record(a1, a3, amplitude))
    exact = abs(a3) * amplitude ** 2 / 4 / abs(a1 + 0.75 * a3 * amplitude ** 2)
    assert found == pytest.approx(exact, rel=1e-9)
    assert found == pytest.approx(abs(a3) * amplitude ** 2 / (4 * a1), rel=1e-3)


def test_integrated_cubic_with_the_window_correction():
    a1, a3, amplitude = 1.0, -0.03, 0.08
    frequency, duration = bench.tone_frequency(), bench.integration_time()
    starts = np.arange(bench.SAMPLES) * bench.WINDOW
    grid = np.linspace(0, duration, 4001)
    x = amplitude * np.sin(2 * np.pi * frequency * (starts[:, None] + grid[None, :]))
    charge = np.trapezoid(a1 * x + a3 * x ** 3, grid, axis=1)
    raw = bench.tone_hd3(charge)
    corrected = raw * bench.boxcar(frequency, duration) / bench.boxcar(3 * frequency, duration)
    exact = abs(a3) * amplitude ** 2 / 4 / abs(a1 + 0.75 * a3 * amplitude ** 2)
    assert corrected == pytest.approx(exact, rel=1e-6)
    assert raw < corrected


def test_tone_is_coherent_near_10_mhz():
    assert math.gcd(bench.CYCLES, bench.SAMPLES) == 1
    assert bench.tone_frequency() == pytest.approx(2 / 101 * 500e6)
    assert 9.5e6 < bench.tone_frequency() < 10.5e6
    assert bench.integration_time() == pytest.approx(1.945e-9)


def test_tone_hd3_refusals():
    good = cubic_record(1.0, 0.02, 0.08)
    with pytest.raises(bench.MeasureError, match="not coprime"):
        bench.tone_hd3(cubic_record(1.0, 0.02, 0.08, cycles=2, samples=100), cycles=2)
    with pytest.raises(bench.MeasureError, match="folds over"):
        bench.tone_hd3(cubic_record(1.0, 0.02, 0.08, cycles=17), cycles=17)
    bench.tone_hd3(cubic_record(1.0, 0.02, 0.08, cycles=16), cycles=16)
    with pytest.raises(bench.MeasureError, match="whole number"):
        bench.tone_hd3(good, cycles=0)
    with pytest.raises(bench.MeasureError, match="whole number"):
        bench.tone_hd3(good, cycles=True)
    with pytest.raises(bench.MeasureError, match="at least 8"):
        bench.tone_hd3(good[:5])
    with pytest.raises(bench.MeasureError, match="not finite"):
        bench.tone_hd3(np.where(np.arange(len(good)) == 7, np.nan, good))
    with pytest.raises(bench.MeasureError, match="no fundamental"):
        bench.tone_hd3(np.zeros(bench.SAMPLES))


def test_sample_at_breakpoints():
    times = np.array([0.0, 1e-9, 1.94e-9, 2e-9, 3.94e-9, 4e-9])
    values = times * 1e9
    assert bench.sample(times, values, [1.94e-9, 3.94e-9]) == pytest.approx([1.94, 3.94])
    with pytest.raises(bench.MeasureError, match="from every time point"):
        bench.sample(times, values, [1.5e-9])
    with pytest.raises(bench.MeasureError, match="outside the run"):
        bench.sample(times, values, [5e-9])
    with pytest.raises(bench.MeasureError, match="does not rise"):
        bench.sample(times[::-1], values, [1.94e-9])
    with pytest.raises(bench.MeasureError, match="differ in length"):
        bench.sample(times, values[:-1], [1.94e-9])


def test_transfer_figures():
    vid = np.linspace(-0.12, 0.12, 241)
    iout = 0.6e-3 * vid - 0.02 * vid ** 3
    assert bench.transconductance(vid, iout) == pytest.approx(0.6e-3, rel=1e-4)
    assert bench.curve_hd3(vid, iout) == pytest.approx(0.02 * 0.08 ** 2 / 4 / (0.6e-3 - 0.015 * 0.08 ** 2),
                                                       rel=1e-6)
    with pytest.raises(bench.MeasureError, match="exchanged"):
        bench.transconductance(vid, -iout)
    with pytest.raises(bench.MeasureError, match="runs past the curve"):
        bench.curve_hd3(vid[100:140], iout[100:140])


# ------------------------------------------------------------------------------
# Loop gain and phase margin
# ------------------------------------------------------------------------------

def test_phase_margin_known_answer():
    frequency = np.logspace(3, 10, 141)
    margin, crossing, low = bench.phase_margin(frequency, pole_pair(frequency))
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    assert margin == pytest.approx(90 - math.degrees(math.atan(x)), abs=0.1)
    assert crossing == pytest.approx(x * 1e7, rel=0.01)
    assert low == pytest.approx(80.0 - 10 * math.log10(2), abs=0.01)


def test_least_margin_in_both_orders():
    frequency = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])
    magnitude = np.array([10, 1, 0.5, 2, 1, 0.5])
    first = magnitude * np.exp(1j * np.radians([0, -130, -140, -100, -120, -150]))
    second = magnitude * np.exp(1j * np.radians([0, -120, -140, -100, -130, -150]))
    assert bench.phase_margin(frequency, first)[:2] == pytest.approx((50.0, 1e4))
    assert bench.phase_margin(frequency, second)[:2] == pytest.approx((50.0, 1e7))


def test_phase_margin_refusals():
    frequency = np.logspace(3, 10, 141)
    gain = pole_pair(frequency)
    with pytest.raises(bench.MeasureError, match="below unity already"):
        bench.phase_margin(frequency, gain / 1e5)
    with pytest.raises(bench.MeasureError, match="not negative feedback"):
        bench.phase_margin(frequency, -gain)
    with pytest.raises(bench.MeasureError, match="stays above unity"):
        bench.phase_margin(frequency[:60], gain[:60])
    with pytest.raises(bench.MeasureError, match="differ in length"):
        bench.phase_margin(frequency, gain[:-1])
    with pytest.raises(bench.MeasureError, match="not finite"):
        bench.phase_margin(frequency, np.where(frequency > 1e6, np.nan, gain))
    with pytest.raises(bench.MeasureError, match="positive and rising"):
        bench.phase_margin(frequency[::-1], gain)


def test_double_injection_on_an_ideal_loop(tmp_path):
    """The pytest's one ngspice run: the loop bench's two sweeps on ideal elements with a known T."""
    bench.run((CASES / "ideal_loop.cir").read_text(), tmp_path)
    voltage = bench.columns(tmp_path / "voltage.txt", ["frequency", "return_re", "return_im", "forward_re",
                                                       "forward_im"])
    current = bench.columns(tmp_path / "current.txt", ["frequency", "current_re", "current_im"])
    returned = voltage["return_re"] + 1j * voltage["return_im"]
    forward = voltage["forward_re"] + 1j * voltage["forward_im"]
    gain = bench.loop_gain(returned, forward, current["current_re"] + 1j * current["current_im"])

    frequency = voltage["frequency"]
    s = 2j * np.pi * frequency
    load = 1 / (1 / 10e3 + s * 0.2e-12)
    known = 1e-3 * 100e3 / (1 + s * 100e3 * 1e-12) * load / (10e3 + load)
    assert np.max(np.abs(gain / known - 1)) < 1e-5
    assert abs(-returned[0] / forward[0]) == pytest.approx(101, rel=1e-3)

    dense = np.logspace(3, 10, 70001)
    s = 2j * np.pi * dense
    load = 1 / (1 / 10e3 + s * 0.2e-12)
    expected = bench.phase_margin(dense, 1e-3 * 100e3 / (1 + s * 100e3 * 1e-12) * load / (10e3 + load))
    margin, crossing, low = bench.phase_margin(frequency, gain)
    assert margin == pytest.approx(expected[0], abs=0.2)
    assert crossing == pytest.approx(expected[1], rel=0.01)
    assert low == pytest.approx(20 * math.log10(50), abs=0.01)


def test_loop_gain_refusals():
    with pytest.raises(bench.MeasureError, match="differ in length"):
        bench.loop_gain([1, 2], [1, 2], [0.5])
    with pytest.raises(bench.MeasureError, match="without signal"):
        bench.loop_gain([1], [0], [0.5])


# ------------------------------------------------------------------------------
# Worst corner and agreement
# ------------------------------------------------------------------------------

def test_worst_in_both_orders():
    assert bench.worst({"tt_27": 47.1, "ff_m40": 40.5}) == ("ff_m40", 40.5)
    assert bench.worst({"ff_m40": 40.5, "tt_27": 47.1}) == ("ff_m40", 40.5)
    assert bench.worst({"tt_27": 0.50, "ff_m40": 0.63}, lowest=False) == ("ff_m40", 0.63)
    assert bench.worst({"ff_m40": 0.63, "tt_27": 0.50}, lowest=False) == ("ff_m40", 0.63)
    with pytest.raises(bench.MeasureError, match="no values"):
        bench.worst({})
    for bad in (None, math.nan, "40"):
        with pytest.raises(bench.MeasureError, match="not a number"):
            bench.worst({"tt_27": 47.1, "ff_m40": bad})


def rows(gm_gaps):
    return {name: {"gm": {"record": 1.0, "bench": 1.0 + value, "gap": value}} for name, value in gm_gaps.items()}


def test_agreement_just_past_each_limit():
    for figure, limit in bench.AGREEMENT.items():
        inside = {"tt_27": {figure: {"record": 1.0, "bench": 1 + limit * 0.999, "gap": limit * 0.999}}}
        outside = {"tt_27": {figure: {"record": 1.0, "bench": 1 - limit * 1.001, "gap": -limit * 1.001}}}
        assert bench.misses(inside) == []
        assert len(bench.misses(outside)) == 1 and f"{figure} at tt_27" in bench.misses(outside)[0]
    assert bench.gap(0.5, 0.55) == pytest.approx(0.1)
    with pytest.raises(bench.MeasureError, match="above zero"):
        bench.gap(0.0, 0.5)
    with pytest.raises(bench.MeasureError, match="not a number"):
        bench.gap(0.5, math.nan)


def test_misses_in_both_orders():
    for gaps in ({"tt_27": 0.02, "ff_m40": 0.12}, {"ff_m40": 0.12, "tt_27": 0.02}):
        found = bench.misses(rows(gaps))
        assert len(found) == 1 and found[0].startswith("gm at ff_m40")


def test_compare_reads_the_record(record):
    figures = {"corners": {"tt_27": {"dc": {"gm_ms": 0.5882, "supply_ua": 299.6},
                                     "hd3": {"hd3_pct": 0.501}}}}
    compared = bench.compare(record, figures)["tt_27"]
    assert compared["gm"]["record"] == record["corners"]["tt_27"]["predicted"]["gm_ms"]
    assert compared["current"]["record"] == record["summary"]["nominal_current_ua"]
    assert compared["hd3"]["stage_check"] == record["corners"]["tt_27"]["simulated"]["hd3_pct"]
    with pytest.raises(bench.MeasureError, match="no figures for"):
        bench.compare(record, {"corners": {"ss_0": figures["corners"]["tt_27"]}})
    with pytest.raises(bench.MeasureError, match="no figure 'hd3'"):
        bench.compare(record, {"corners": {"tt_27": {"dc": figures["corners"]["tt_27"]["dc"]}}})


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

def test_parse():
    text = "free_cm = 6.015e-01\nsupply              =  -3.003e-04 from=  3.8e-08 to=  2.42e-07\n"
    assert bench.parse(text, ["free_cm", "supply"]) == {"free_cm": 0.6015, "supply": -3.003e-4}
    with pytest.raises(bench.MeasureError, match="printed no held_rout"):
        bench.parse(text, ["held_rout"])
    with pytest.raises(bench.MeasureError, match="2 times"):
        bench.parse(text + "free_cm = 0.6\n", ["free_cm"])
    with pytest.raises(bench.MeasureError, match="not a number"):
        bench.parse("held_rout = lots\n", ["held_rout"])
    with pytest.raises(bench.MeasureError, match="not finite"):
        bench.parse("held_rout = 1e999\n", ["held_rout"])


def test_columns(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text(" v-sweep iout\n -1e-3 -6e-7\n 0 0\n 1e-3 6e-7\n")
    data = bench.columns(path, ["v-sweep", "iout"])
    assert data["iout"] == pytest.approx([-6e-7, 0, 6e-7])
    with pytest.raises(bench.MeasureError, match="wrote no data"):
        bench.columns(tmp_path / "absent.txt", ["iout"])
    with pytest.raises(bench.MeasureError, match="no column held"):
        bench.columns(path, ["held"])
    path.write_text(" v-sweep iout\n -1e-3 -6e-7\n 0 nan\n 1e-3 6e-7\n")
    with pytest.raises(bench.MeasureError, match="line 3 does not hold 2 numbers"):
        bench.columns(path, ["iout"])
    path.write_text(" v-sweep iout\n -1e-3 -6e-7\n 0\n 1e-3 6e-7\n")
    with pytest.raises(bench.MeasureError, match="line 3"):
        bench.columns(path, ["iout"])
    path.write_text(" v-sweep iout\n 0 0\n")
    with pytest.raises(bench.MeasureError, match="fewer than two rows"):
        bench.columns(path, ["iout"])


def test_failure_of_a_run():
    assert bench.failure("Note: Dynamic gmin stepping completed\nfree_cm = 0.6\n", 0) is None
    assert bench.failure("Error: RHS \"onoise_spectrum\" invalid\n", 0).startswith("Error")
    assert bench.failure("Circuit: gm_stage_dc\ncould not find include file gm_stage.spice\n", 0) == "could not find"
    assert bench.failure("Warning: vector held_noise is not available\n", 0) == "is not available"
    assert bench.failure("doAnalyses: TRAN:  Timestep too small\n", 0) == "Timestep too small"
    assert bench.failure("", 1) == "exit 1"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_conditions(record):
    input_cm, load = bench.conditions(record)
    assert input_cm == 0.4 and load == bench.Load(4, 14.09)
    assert load.lines().count("cap_cmim w=14.09u l=14.09u") == 8
    assert load.capacitance(TT) == pytest.approx(1.2e-12, rel=0.01)
    assert load.capacitance(SS) > load.capacitance(TT) > load.capacitance(FF)
    with pytest.raises(bench.MeasureError, match="no capacitor"):
        bench.conditions({key: value for key, value in record.items() if key != "capacitor"})
    with pytest.raises(bench.MeasureError, match="outside the supply"):
        bench.conditions(dict(record, targets={"input_cm": 1.3}))


def test_bench_budget_takes_the_drawn_capacitances(record):
    _, load = bench.conditions(record)
    for corner in bench.CORNERS:
        simulated = record["corners"][corner.name]["simulated"]
        budget = load.budget(corner, simulated["gm_ms"] * 1e-3, simulated["noise_factor"])
        assert budget.snr_db == pytest.approx(record["corners"][corner.name]["noise"]["snr_db"], abs=1e-3)
        assert budget.gain == record["capacitor"]["drawn"][corner.name]["share_gain"]


def test_bench_budget_needs_the_drawn_capacitances(record):
    stage = copy.deepcopy(record)
    del stage["capacitor"]["drawn"]
    _, load = bench.conditions(stage)
    with pytest.raises(bench.MeasureError, match="tt_27: the sizing record holds no drawn capacitances"):
        load.budget(TT, 0.6e-3, 4.0)
    short = copy.deepcopy(record)
    del short["capacitor"]["drawn"]["ss_125"]["readout_ff"]
    _, load = bench.conditions(short)
    with pytest.raises(bench.MeasureError, match="ss_125: the record's drawn capacitances give no 'readout_ff'"):
        load.budget(SS, 0.6e-3, 4.0)
    garbled = copy.deepcopy(record)
    garbled["capacitor"]["drawn"] = [1, 2]
    with pytest.raises(bench.MeasureError, match="not a table of corners"):
        bench.conditions(garbled)


@pytest.mark.parametrize("corner, mos, cap, temp", [
    (TT, "mos_tt", "cap_typ", "27"), (SS, "mos_ss", "cap_wcs", "125"),
    (FF, "mos_ff", "cap_bcs", "-40"), (COLD, "mos_ss", "cap_wcs", "-40"),
])
def test_decks_are_filled(record, corner, mos, cap, temp):
    input_cm, load = bench.conditions(record)
    decks = [bench.dc_deck(corner, "gm_stage.spice", input_cm),
             bench.hd3_deck(corner, "gm_stage.spice", input_cm, load),
             bench.loop_deck(corner, "gm_stage_probe.spice", input_cm, load)]
    for deck in decks:
        assert "$" not in deck and "set num_threads=1" in deck and f"set rndseed={bench.SEED}" in deck
        assert f".lib cornerMOSlv.lib {mos}\n" in deck and f".temp {temp}\n" in deck
    for deck in decks[1:]:
        assert f".lib cornerCAP.lib {cap}\n" in deck
    assert "Ibias ibias 0 1e-05" in decks[0] and "Vic   ic  0 0.4" in decks[0]
    assert "Vinj  vcmfb_probe vcmfb dc 0 ac 1" in decks[2]


def test_settling_windows(record, tmp_path):
    input_cm, load = bench.conditions(record)
    deck = bench.hd3_deck(TT, "gm_stage.spice", input_cm, load, settle=40)
    assert f"tran {bench.TIME_STEP!r} {141 * bench.WINDOW!r} {39 * bench.WINDOW!r} {bench.TIME_STEP!r}" in deck
    with pytest.raises(bench.MeasureError, match="0 settling windows"):
        bench.hd3_bench(TT, "gm_stage.spice", tmp_path, input_cm, load, settle=0)


def test_render_refusals():
    with pytest.raises(bench.MeasureError, match="is missing"):
        bench.render("gm_stage_none.cir")
    with pytest.raises(bench.MeasureError, match="does not fill"):
        bench.render("gm_stage_dc.cir", corner="tt_27")


# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------

def element_lines(text, name):
    block = text.split(f".subckt {name} ")[1].split(f".ends {name}")[0]
    return [line.split() for line in block.splitlines()[1:] if line.strip()]


def header(text, name):
    return next(line.split()[2:] for line in text.splitlines() if line.startswith(f".subckt {name} "))


def gates_on(lines, net):
    return sorted(words[0] for words in lines if words[0].startswith("X") and len(words) > 5 and words[2] == net)


def test_reordered_ports_get_a_wrapper(record, tmp_path):
    plain, probed, moved = bench.extracted_netlists(CASES / "extracted.spice", record, tmp_path)
    text = plain.read_text()
    assert plain.name == "gm_stage.spice" and probed.name == "gm_stage_probe.spice"
    assert header(text, "gm_stage_extracted") == "vdda vss vinp vinn voutp voutn vcm ibias".split()
    assert header(text, "gm_stage") == list(bench.schematic.PORTS)
    assert "Xextracted vdda vss vinp vinn voutp voutn vcm ibias gm_stage_extracted" in text
    assert len(element_lines(text, "gm_stage_extracted")) == 20
    assert moved == {"M7a": 3, "M7b": 3}
    assert text.startswith(f"* gm_stage: written by {bench.COMMAND} from the extracted netlist ")


def test_ports_in_order_need_no_wrapper(record, tmp_path):
    plain, _, _ = bench.extracted_netlists(CASES / "extracted_in_order.spice", record, tmp_path)
    text = plain.read_text()
    assert "gm_stage_extracted" not in text
    assert header(text, "gm_stage") == list(bench.schematic.PORTS)


def test_probe_moves_every_m7_finger_and_leaves_md2(record, tmp_path):
    _, probed, _ = bench.extracted_netlists(CASES / "extracted.spice", record, tmp_path)
    text = probed.read_text()
    lines = element_lines(text, "gm_stage_probe_extracted")
    assert header(text, "gm_stage_probe") == [*bench.schematic.PORTS, "vcmfb", "vcmfb_probe"]
    assert header(text, "gm_stage_probe_extracted") == [*"vdda vss vinp vinn voutp voutn vcm ibias".split(), "vcmfb",
                                                         "vcmfb_probe"]

    # drain and source exchanged on X1 and X3, MD2 (X6) stays on the diode side
    assert gates_on(lines, "vcmfb_probe") == ["X0", "X1", "X2", "X3", "X4", "X5"]
    assert gates_on(lines, "vcmfb") == ["X6"]
    assert ["X1", "vdda", "vcmfb_probe", "pa", "vdda"] == next(words[:5] for words in lines if words[0] == "X1")
    assert ["X12", "vcmfb", "vcm", "ca", "vss"] == next(words[:5] for words in lines if words[0] == "X12")
    assert ["Cw0", "vcmfb", "vdda", "2.41736e-15"] in lines
    assert ["Cw1", "pa", "vcmfb", "3.1207e-16"] in lines


def test_continuation_line_is_joined(record, tmp_path):
    plain, _, _ = bench.extracted_netlists(CASES / "extracted.spice", record, tmp_path)
    line = next(words for words in element_lines(plain.read_text(), "gm_stage_extracted") if words[0] == "X2")
    assert line[-3:] == ["w=4.63u", "l=0.5u", "pre_layout=0"]


@pytest.mark.parametrize("case, message", [
    ("extracted_unlabelled.spice", r"M7a: net pa is not in the extracted gm_stage"),
    ("extracted_short.spice", r"M7b: 2 extracted devices match it .* the record gives 3 fingers"),
    ("extracted_garbled.spice", r"extracted_garbled.spice:20: a capacitor or resistor reads name, two nets"),
    ("extracted_other_cell.spice", r"no subcircuit gm_stage; it holds gm_stage_core"),
    ("absent.spice", r"is missing"),
])
def test_extracted_refusals(record, tmp_path, case, message):
    with pytest.raises(bench.MeasureError, match=message):
        bench.extracted_netlists(CASES / case, record, tmp_path)


def edited(tmp_path, change):
    path = tmp_path / "edited.spice"
    path.write_text(change((CASES / "extracted.spice").read_text()))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("X5 vdda vcmfb pb",
                               "X5 vdda vcmfb pb vdda sg13_lv_pmos w=4.63u l=0.5u\nX5b vdda vcmfb pb"),
     r"M7b: 4 extracted devices match it"),
    (lambda text: text.replace("X4 pb vcmfb vdda vdda", "X4 pb vcmfb vdda"), r":8: a sg13_lv_pmos has 4 terminals"),
    (lambda text: text.replace("X4 pb vcmfb vdda vdda sg13_lv_pmos", "X4 pb vcmfb vdda vdda sg13_hv_pmos"),
     r"model sg13_hv_pmos is not one of"),
    (lambda text: text.replace("w=4.63u l=0.5u pre_layout=0\nX5", "w=4.63u l=0.5u m=2\nX5"), r"m=2: one kit device"),
    (lambda text: text.replace("Rsubstrate untied_substrate 0 1m", "Rsubstrate untied_substrate 0 lots"),
     r"cannot read the value of Rsubstrate"),
    (lambda text: text.replace("Cw3 voutn vss", "Lw3 voutn vss"), r"an element other than"),
    (lambda text: text.replace(".ends gm_stage\n", ""), r"not closed by .ends"),
    (lambda text: text.replace("vcm ibias\n", "vcm\n", 1), r"missing ibias"),
    (lambda text: text.replace("vcm ibias\n", "vcm ibias vcmfb\n", 1), r"extra vcmfb"),
    (lambda text: text.replace("vcm ibias\n", "vcm vcm ibias\n", 1), r"names a port twice"),
    (lambda text: text.replace("X6 y2 vcmfb", "X6 vcmfb_probe vcmfb"), r"vcmfb_probe exists already"),
    (lambda text: text.replace("X4 pb vcmfb vdda vdda sg13_lv_pmos ad", "X4 pb vcmfb vdda vdda sg13_lv_pmos w=5u ad"),
     r"M7b: extracted finger X4 \(line 8\) is w=5u"),
    (lambda text: text + ".subckt gm_stage_core a b\n.ends gm_stage_core\n", r"holds gm_stage alone"),
    (lambda text: text + "Xstray a b c d sg13_lv_pmos w=1u l=1u\n", r"a line outside every subcircuit"),
    (lambda text: text.replace("Cw0", ".param x=1\nCw0"), r"a control line inside"),
])
def test_edited_extraction_refusals(record, tmp_path, change, message):
    with pytest.raises(bench.MeasureError, match=message):
        bench.extracted_netlists(edited(tmp_path, change), record, tmp_path / "runs")


def test_probe_devices_must_be_told_apart(record):
    twin = json.loads(json.dumps(record))
    for entry in twin["devices"]:
        if entry["name"] == "M6a":
            entry["nets"] = {"d": "pa", "g": "vcmfb", "s": "vdda", "b": "vdda"}
    with pytest.raises(bench.MeasureError, match="M7a and M6a have the same model and nets"):
        bench.probe_devices(twin)
    with pytest.raises(bench.MeasureError, match="gate on vcmfb, not on vbs|has its gate on vbs"):
        bench.probe_devices(record, bench.schematic.Probe("vcmfb", ("M6a",)))


def flatten(text, ports):
    """The schematic netlist in the extractor's form: one device a finger, drain and source exchanged on every
    second finger, PORTS as the subcircuit's port order."""
    cells, name, body = {}, None, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            name, body = words[1], []
            cells[name] = (words[2:], body)
        elif words[0] == ".ends":
            name = None
        elif name:
            body.append(words)

    def fingers(nets, model, parameters):
        values = dict(word.split("=") for word in parameters)
        count = int(values.get("ng", 1))
        width = float(values["w"].removesuffix("u")) / count
        for index in range(count):
            drain, gate, source, bulk = nets
            if index % 2:
                drain, source = source, drain
            yield f"{drain} {gate} {source} {bulk} {model} w={width:.6g}u l={values['l']} pre_layout=0"

    lines = []
    for words in cells["gm_stage"][1]:
        if words[-1] in cells:
            inner_ports, inner = cells[words[-1]]
            mapping = dict(zip(inner_ports, words[1:-1]))
            for device in inner:
                lines += fingers([mapping[net] for net in device[1:5]], device[5], device[6:])
        else:
            lines += fingers(words[1:5], words[5], words[6:])
    devices = [f"X{index} {line}" for index, line in enumerate(lines)]
    return "\n".join(["* gm_stage schematic in the extractor's form", f".subckt gm_stage {' '.join(ports)}",
                      *devices, "Cw0 vcmfb vdda 1e-15", ".ends gm_stage"]) + "\n"


def test_flattened_schematic(record, tmp_path):
    from havsampler.blocks import gm_stage

    text = gm_stage.netlist(record, gm_stage.primitives(tmp_path / "devices"))
    path = tmp_path / "flat.spice"
    path.write_text(flatten(text, list(reversed(gm_stage.PORTS))))
    plain, probed, moved = bench.extracted_netlists(path, record, tmp_path / "runs")
    assert moved == {"M7a": 3, "M7b": 3}
    total = sum(device["fingers"] for device in record["devices"])
    lines = element_lines(probed.read_text(), "gm_stage_probe_extracted")
    assert len([words for words in lines if words[0].startswith("X")]) == total
    assert len(gates_on(lines, "vcmfb_probe")) == 6
    assert len(gates_on(lines, "vcmfb")) == 1


# ------------------------------------------------------------------------------
# Common-mode step
# ------------------------------------------------------------------------------

START, LEVEL, STEP = 20e-9, 0.6, 0.01


def drawn_step(response, step=STEP, stop=220e-9, points=220001):
    times = np.linspace(0, stop, points)
    after = np.clip(times - START, 0, None)
    return times, LEVEL + step * np.where(times > START, response(after), 0.0)


def second_order(zeta=0.4, natural=2 * np.pi * 30e6):
    damped = natural * math.sqrt(1 - zeta ** 2)
    return lambda t: 1 - np.exp(-zeta * natural * t) * (np.cos(damped * t)
                                                        + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * t))


def first_order(tau=5e-9):
    return lambda t: 1 - np.exp(-t / tau)


@pytest.mark.parametrize("step", [STEP, -STEP])
def test_second_order_overshoot(step):
    zeta, natural = 0.4, 2 * np.pi * 30e6
    found = bench.step_response(*drawn_step(second_order(zeta, natural), step), START)
    assert found.overshoot == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), rel=1e-4)
    assert found.overshoot == pytest.approx(0.2538, abs=1e-4)
    assert found.change == pytest.approx(step, rel=1e-6)

    # 1 % settling lies within half a ringing period before the envelope reaches the band
    envelope = math.log(100 / math.sqrt(1 - zeta ** 2)) / (zeta * natural)
    half_period = math.pi / (natural * math.sqrt(1 - zeta ** 2))
    assert envelope - half_period < found.settling <= envelope


@pytest.mark.parametrize("step", [STEP, -STEP])
def test_first_order_settling(step):
    found = bench.step_response(*drawn_step(first_order(5e-9), step), START)
    assert found.overshoot == 0.0
    assert found.settling == pytest.approx(5e-9 * math.log(100), rel=1e-4)
    assert found.settling == pytest.approx(23.03e-9, rel=1e-3)
    assert found.change == pytest.approx(step, rel=1e-6)


def test_unsettled_step_refused():
    times, values = drawn_step(first_order(60e-9))
    with pytest.raises(bench.MeasureError, match="not settled: the last 10 % of the record strays 1.4"):
        bench.step_response(times, values, START)
    bench.step_response(*drawn_step(first_order(40e-9)), START)


def test_step_refusals():
    times, values = drawn_step(first_order())
    with pytest.raises(bench.MeasureError, match="not finite"):
        bench.step_response(times, np.where(times > 100e-9, np.nan, values), START)
    with pytest.raises(bench.MeasureError, match="had not settled"):
        bench.step_response(times, values + np.where(times < START, 2e-4 * times / START, 0), START)
    with pytest.raises(bench.MeasureError, match="no step"):
        bench.step_response(times, np.full_like(times, LEVEL), START)
    with pytest.raises(bench.MeasureError, match="outside the record"):
        bench.step_response(times, values, 300e-9)
    with pytest.raises(bench.MeasureError, match="differ in length"):
        bench.step_response(times, values[:-1], START)
    with pytest.raises(bench.MeasureError, match="does not rise"):
        bench.step_response(times[::-1], values, START)


def stepped(change, static, name="ff_m40"):
    return {"corners": {name: {"step": {"change_mv": change, "dc_change_mv": static, "step_mv": 10.0}}}}


@pytest.mark.parametrize("change, missed", [(10.49, False), (10.51, True), (9.51, False), (9.49, True)])
def test_step_tracking_just_past_the_limit(change, missed):
    found = bench.step_misses(stepped(change, change))
    assert bool(found) == missed
    if missed:
        assert found[0].startswith("step at ff_m40: the output common mode moved")


@pytest.mark.parametrize("static, missed", [(10.19, False), (10.21, True), (9.81, False), (9.79, True)])
def test_step_against_the_dc_bench_just_past_the_limit(static, missed):
    found = bench.step_misses(stepped(10.0, static))
    assert bool(found) == missed
    if missed:
        assert "the DC bench" in found[0]


def test_step_deck_is_filled(record):
    input_cm, load = bench.conditions(record)
    deck = bench.step_deck(FF, "gm_stage.spice", input_cm, load)
    assert "$" not in deck and "set num_threads=1" in deck and f"set rndseed={bench.SEED}" in deck
    assert ".lib cornerMOSlv.lib mos_ff\n" in deck and ".lib cornerCAP.lib cap_bcs\n" in deck
    assert "Vcm   vcm  0 pwl(0 0.6 2e-08 0.6 2.001e-08 0.61)" in deck
    assert "tran 2e-11 2.2e-07 0 2e-11" in deck
    assert "Vinp  vinp 0 0.4" in deck and "Vinn  vinn 0 0.4" in deck
    assert deck.count("cap_cmim w=14.09u l=14.09u") == 8
    assert "let cm = (v(voutp) + v(voutn)) / 2" in deck
    assert "step" in bench.BENCH_RUNS
    assert "Vcm   vcm  0 0.61\n" in bench.dc_deck(FF, "gm_stage.spice", input_cm, 0.61)


def test_table_carries_the_step():
    row = {"dc": {"gm_ms": 0.6, "supply_ua": 304.5}, "step": {"overshoot_pct": 1.104, "settling_ns": 18.61,
                                                             "change_mv": 10.5058, "dc_change_mv": 10.5057},
           "seconds": {"total": 20.0}}
    figures = {"corners": {"tt_27": row}, "units": 4, "unit_side_um": 14.09, "seconds": 20.0}
    line = bench.table(figures, {}).splitlines()[1]
    assert line.split()[-5:] == ["1.10", "18.6", "10.506", "10.506", "20.0"]


def test_measure_on_an_extracted_netlist_writes_both_views(tmp_path):
    figures, _ = bench.measure(CASES / "record.json", tmp_path, corners=(), benches=(),
                               extracted=CASES / "extracted.spice")
    assert figures["extracted"] == {"netlist": str(CASES / "extracted.spice"), "probe_fingers": {"M7a": 3, "M7b": 3}}
    assert (tmp_path / "gm_stage.spice").is_file() and (tmp_path / "gm_stage_probe.spice").is_file()


def test_main_refuses_a_bad_extraction(tmp_path, capsys):
    status = bench.main(["--record", str(CASES / "record.json"), "--folder", str(tmp_path),
                         "--extracted", str(CASES / "extracted_short.spice"), "--json", str(tmp_path / "out.json")])
    assert status == 2
    assert capsys.readouterr().out.startswith("ERROR M7b: 2 extracted devices match it")
    assert not (tmp_path / "out.json").exists()
