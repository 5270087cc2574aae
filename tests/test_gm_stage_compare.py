# ------------------------------------------------------------------------------
# test_gm_stage_compare.py    schematic against extracted gm-stage figures
# ------------------------------------------------------------------------------

import copy
import json
import math

import pytest

from havsampler.measure import gm_stage_bench as bench
from havsampler.measure import gm_stage_compare as compare

CORNERS = [corner.name for corner in bench.CORNERS]


def figures(extracted=False):
    row = {"dc": {"gm_ms": 0.6, "supply_ua": 300.0, "cm_error_mv": 1.2, "rout_kohm": 1500.0},
           "hd3": {"hd3_pct": 0.5}, "loop": {"pm_deg": 70.0, "crossing_mhz": 30.0},
           "step": {"overshoot_pct": 1.1, "settling_ns": 18.6, "change_mv": 10.5}}
    result = {"generated": "python -m havsampler.measure.gm_stage_bench --record record.json",
              "record": "record.json", "corners": {name: copy.deepcopy(row) for name in CORNERS}}
    if extracted:
        result["generated"] += " --extracted gm_stage.spice"
        result["extracted"] = {"netlist": "gm_stage.spice", "probe_fingers": {"M7a": 3, "M7b": 3}}
    return result


def set_figure(result, corner, bench_name, field, value):
    result["corners"][corner][bench_name][field] = value
    return result


def test_agreement_gives_no_miss():
    rows = compare.compare(figures(), figures(True))
    assert list(rows) == CORNERS
    assert rows["tt_27"]["gm"] == {"schematic": 0.6, "extracted": 0.6, "gap": 0.0}
    assert compare.misses(rows) == []


@pytest.mark.parametrize("key, bench_name, field, inside, outside", [
    ("gm", "dc", "gm_ms", 0.049, 0.051),
    ("current", "dc", "supply_ua", 0.019, 0.021),
    ("hd3", "hd3", "hd3_pct", 0.19, 0.21),
])
@pytest.mark.parametrize("sense", [1, -1])
def test_limits_just_past_each(key, bench_name, field, inside, outside, sense):
    schematic = figures()
    drawn = schematic["corners"]["ff_m40"][bench_name][field]
    near = set_figure(figures(True), "ff_m40", bench_name, field, drawn * (1 + sense * inside))
    far = set_figure(figures(True), "ff_m40", bench_name, field, drawn * (1 + sense * outside))
    assert compare.misses(compare.compare(schematic, near)) == []
    found = compare.misses(compare.compare(schematic, far))
    assert len(found) == 1 and " at ff_m40: " in found[0]
    assert compare.compare(schematic, far)["ff_m40"][key]["gap"] == pytest.approx(sense * outside)


@pytest.mark.parametrize("margin, missed", [(44.9, True), (45.1, False)])
def test_extracted_phase_margin(margin, missed):
    extracted = set_figure(figures(True), "ss_125", "loop", "pm_deg", margin)
    found = compare.misses(compare.compare(figures(), extracted))
    assert found == (["CMFB phase margin at ss_125: extracted 44.9 deg, below 45 deg"] if missed else [])


def test_schematic_margin_alone_is_no_miss():
    schematic = set_figure(figures(), "ff_m40", "loop", "pm_deg", 40.0)
    assert compare.misses(compare.compare(schematic, figures(True))) == []


def test_misses_in_corner_order():
    extracted = set_figure(figures(True), "ss_m40", "dc", "gm_ms", 0.7)
    set_figure(extracted, "tt_27", "dc", "supply_ua", 310.0)
    found = compare.misses(compare.compare(figures(), extracted))
    assert [line.split(":")[0] for line in found] == ["supply current at tt_27", "Gm at ss_m40"]


def test_gaps_of_differences():
    extracted = set_figure(figures(True), "tt_27", "dc", "cm_error_mv", -0.3)
    set_figure(extracted, "tt_27", "loop", "pm_deg", 62.5)
    row = compare.compare(figures(), extracted)["tt_27"]
    assert row["cm_error"]["gap"] == pytest.approx(-1.5)
    assert row["pm"]["gap"] == pytest.approx(-7.5)
    assert row["rout"]["gap"] == 0.0


@pytest.mark.parametrize("edit, message", [
    (lambda result: result["corners"].pop("ss_m40"), "extracted figures hold no corner ss_m40"),
    (lambda result: result["corners"]["tt_27"]["step"].pop("settling_ns"), "no step.settling_ns at tt_27"),
    (lambda result: result["corners"]["tt_27"].pop("loop"), "no loop.pm_deg at tt_27"),
    (lambda result: set_figure(result, "tt_27", "dc", "gm_ms", "0.6"), "'0.6', not a number"),
    (lambda result: set_figure(result, "tt_27", "dc", "gm_ms", None), "None, not a number"),
    (lambda result: set_figure(result, "tt_27", "dc", "gm_ms", math.nan), "nan, not a number"),
    (lambda result: set_figure(result, "tt_27", "dc", "gm_ms", True), "True, not a number"),
    (lambda result: result.update(record="other.json"), "different sizing records"),
])
def test_refusals(edit, message):
    extracted = figures(True)
    edit(extracted)
    with pytest.raises(compare.CompareError, match=message):
        compare.compare(figures(), extracted)


def test_relative_gap_needs_a_positive_schematic():
    schematic = set_figure(figures(), "tt_27", "dc", "rout_kohm", 0.0)
    with pytest.raises(compare.CompareError, match="no relative gap"):
        compare.compare(schematic, figures(True))


def write(path, content):
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return str(path)


def run(tmp_path, schematic, extracted):
    report = tmp_path / "report.json"
    status = compare.main(["--schematic", write(tmp_path / "schematic.json", schematic),
                           "--extracted", write(tmp_path / "extracted.json", extracted), "--report", str(report)])
    return status, report


def test_exit_status_and_report(tmp_path, capsys):
    status, report = run(tmp_path, figures(), figures(True))
    printed = capsys.readouterr().out
    assert status == compare.AGREE == 0
    assert f"schematic: {figures()['generated']}" in printed and f"extracted: {figures(True)['generated']}" in printed
    assert "tt_27    Gm" in printed and "MISS" not in printed
    written = json.loads(report.read_text())
    assert written["misses"] == [] and written["extracted"]["netlist"] == "gm_stage.spice"
    assert written["generated"].startswith(compare.COMMAND + " --schematic ")

    status, report = run(tmp_path, figures(), set_figure(figures(True), "ff_m40", "dc", "gm_ms", 0.5))
    assert status == compare.MISSED == 1
    assert "MISS Gm at ff_m40" in capsys.readouterr().out
    assert len(json.loads(report.read_text())["misses"]) == 1


@pytest.mark.parametrize("schematic, extracted, message", [
    ("{not json", figures(True), "are not JSON"),
    ([1, 2], figures(True), "not a JSON object"),
    (dict(figures(), generated=""), figures(True), "do not name the command"),
    (dict(figures(), corners=None), figures(True), "hold no corners"),
    (figures(True), figures(True), "come from an extracted run"),
    (figures(), figures(), "come from a schematic run"),
])
def test_unreadable_input(tmp_path, capsys, schematic, extracted, message):
    status, report = run(tmp_path, schematic, extracted)
    assert status == compare.UNREADABLE == 2
    assert message in capsys.readouterr().out
    assert not report.exists()


def test_missing_file(tmp_path, capsys):
    status = compare.main(["--schematic", str(tmp_path / "absent.json"), "--extracted",
                           write(tmp_path / "extracted.json", figures(True)), "--report", str(tmp_path / "r.json")])
    assert status == 2 and "are missing" in capsys.readouterr().out
