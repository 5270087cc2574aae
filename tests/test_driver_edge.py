# ------------------------------------------------------------------------------
# test_driver_edge.py    switch gate edges of the drivers
# ------------------------------------------------------------------------------

import pytest

from havsampler import pdk
from havsampler.measure import driver_edge, switch_ron
from havsampler.primitives import ParameterError, driver

import casebuild

CASES = casebuild.CASES / "driver"
PS = 1e-12


def _case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Output reading
# ------------------------------------------------------------------------------

def test_parse_reads_values():
    values = driver_edge.parse(_case("edge_good.out"))
    assert values["on_rise"] == pytest.approx(75.43987 * PS)
    assert values["off_fall"] == pytest.approx(69.26397 * PS)
    assert values["on_fall"] == pytest.approx(64.08159 * PS)
    assert values["off_rise"] == pytest.approx(80.03861 * PS)
    assert values["c_off"] == pytest.approx(144.5758e-15)
    assert values["i_down"] == pytest.approx(1.56137e-3)
    assert values["c_own_up"] == pytest.approx(21.24763e-15)


@pytest.mark.parametrize("case, message", [
    ("edge_missing.out", "printed no on_fall"),
    ("edge_garbled.out", "on_rise = '7.54#3987e-11', which is not a number"),
    ("edge_negative.out", "c_off = -1.44576e-13, which is not above zero"),
])
def test_parse_refuses(case, message):
    with pytest.raises(driver_edge.MeasureError, match=message):
        driver_edge.parse(_case(case))


def test_parse_refuses_empty_output():
    with pytest.raises(driver_edge.MeasureError, match="printed no on_rise"):
        driver_edge.parse("")


# ------------------------------------------------------------------------------
# Figures, picks and limits
# ------------------------------------------------------------------------------

VALUES = {"on_rise": 71 * PS, "off_fall": 62 * PS, "on_fall": 53 * PS, "off_rise": 84 * PS,
          "on_delay": 150 * PS, "off_delay": 140 * PS, "c_on": 100e-15, "c_off": 120e-15,
          "i_up": 1.0e-3, "i_down": 1.5e-3, "c_own_up": 20e-15, "c_own_down": 30e-15}


def test_figures_keep_each_edge_on_its_line():
    result = driver_edge.figures(VALUES)
    assert result["off_to_on"] == {"on": 71 * PS, "off": 62 * PS}
    assert result["on_to_off"] == {"on": 53 * PS, "off": 84 * PS}
    assert result["delay"] == {"on": 150 * PS, "off": 140 * PS}
    assert result["worst"] == {"line": "on", "off_to_on": 71 * PS}

    # C dV / I: (100 + 20) fF * 0.6 V / 1 mA and (120 + 30) fF * 0.6 V / 1.5 mA
    assert result["hand"]["on"] == pytest.approx(72 * PS)
    assert result["hand"]["off"] == pytest.approx(60 * PS)
    assert result["ratio"]["on"] == pytest.approx(71 / 72)
    assert result["ratio"]["off"] == pytest.approx(62 / 60)


def test_hand_estimate_catches_a_factor_of_two():
    values = driver_edge.parse(_case("edge_good.out"))
    report = _report(driver_edge.figures(values))
    assert driver_edge.failures(report) == []
    for key, scale in (("i_up", 2.0), ("i_up", 0.5), ("c_off", 2.0), ("c_off", 0.5)):
        wrong = dict(values, **{key: values[key] * scale})
        found = driver_edge.failures(_report(driver_edge.figures(wrong)))
        assert len(found) == 1 and "times C dV / I" in found[0], (key, scale)


def test_worst_in_both_orders():
    assert driver_edge.worst({"on": 75 * PS, "off": 69 * PS}) == ("on", 75 * PS)
    assert driver_edge.worst({"off": 69 * PS, "on": 75 * PS}) == ("on", 75 * PS)
    assert driver_edge.worst({"on": 69 * PS, "off": 75 * PS}) == ("off", 75 * PS)
    assert driver_edge.worst({"off": 75 * PS, "on": 69 * PS}) == ("off", 75 * PS)
    with pytest.raises(driver_edge.MeasureError, match="no values"):
        driver_edge.worst({})
    with pytest.raises(driver_edge.MeasureError, match="not a number"):
        driver_edge.worst({"on": float("nan"), "off": 69 * PS})


def _row(width, edge):
    return {"pmos_width": width, "devices": 4, "line": "on", "off_to_on": edge * PS}


def test_smallest_in_both_orders():
    rows = [_row(7.0, 93.4), _row(8.0, 83.3), _row(9.0, 75.4), _row(10.0, 69.2)]
    assert driver_edge.smallest(rows)["pmos_width"] == 9.0
    assert driver_edge.smallest(list(reversed(rows)))["pmos_width"] == 9.0
    assert driver_edge.smallest([_row(12.0, 60.0), _row(11.0, 80.0)])["pmos_width"] == 11.0
    with pytest.raises(driver_edge.MeasureError, match="no swept driver"):
        driver_edge.smallest([_row(8.0, 80.1)])
    with pytest.raises(driver_edge.MeasureError, match="no swept driver"):
        driver_edge.smallest([])


def _report(result, extracted=None, name="reset"):
    entry = {"schematic": result}
    if extracted is not None:
        entry["extracted"] = extracted
    return {"loads": {name: entry}}


def _edges(on, off, ratio=1.05):
    return {"off_to_on": {"on": on * PS, "off": off * PS}, "ratio": {"on": ratio, "off": ratio}}


def test_failures_at_and_past_the_limit():
    assert driver_edge.failures(_report(_edges(99.9, 70.0))) == []
    assert driver_edge.failures(_report(_edges(70.0, 100.0))) == []
    found = driver_edge.failures(_report(_edges(100.1, 70.0)))
    assert found == ["reset (schematic): off-to-on edge of the on line 100.1 ps is over the limit 100 ps"]
    found = driver_edge.failures(_report(_edges(70.0, 100.1)))
    assert found == ["reset (schematic): off-to-on edge of the off line 100.1 ps is over the limit 100 ps"]
    found = driver_edge.failures(_report(_edges(70.0, 70.0), extracted=_edges(70.0, 100.1)))
    assert len(found) == 1 and found[0].startswith("reset (extracted)")


def test_failures_at_and_past_the_agreement():
    agreement = driver_edge.AGREEMENT
    assert driver_edge.failures(_report(_edges(70.0, 70.0, agreement))) == []
    assert driver_edge.failures(_report(_edges(70.0, 70.0, 1 / agreement))) == []
    assert len(driver_edge.failures(_report(_edges(70.0, 70.0, agreement + 0.01)))) == 2
    assert len(driver_edge.failures(_report(_edges(70.0, 70.0, 1 / agreement - 0.01)))) == 2


# ------------------------------------------------------------------------------
# Sizes and loads
# ------------------------------------------------------------------------------

def test_sized_drivers():
    params = driver_edge.sized("driver_test", 17.0)
    first, output = params.stages
    assert (output.pmos_width, output.pmos_fingers, output.nmos_width, output.nmos_fingers) == (17.0, 2, 8.5, 1)
    assert (first.nmos_width, first.pmos_width, first.nmos_fingers, first.pmos_fingers) == (1.5, 3.0, 1, 1)
    small = driver_edge.sized("driver_test", 1.5).stages[0]
    assert small == first

    # every driver of the clock generator's phases has the same first stage
    firsts = {load.driver.stages[0] for load in driver_edge.LOADS}
    assert firsts == {driver.InverterStage(1.5, 3.0, 1, 1)}
    single = driver_edge.sized("driver_test", 9.0, stages=1)
    assert single.stages == (driver.InverterStage(4.5, 9.0, 1, 1),) and single.inverting
    with pytest.raises(ParameterError, match="one or two"):
        driver_edge.sized("driver_test", 9.0, stages=3)
    for width in driver_edge.SWEEP_WIDTHS:
        driver_edge.sized("driver_test", width).check()
        driver_edge.sized("driver_test", width, stages=1).check()


def test_loads_follow_the_switch_sizes():
    loads = {load.name: load for load in driver_edge.LOADS}
    assert loads["integrate"].switch is switch_ron.INTEGRATE
    assert loads["share"].switch is switch_ron.SHARE
    assert loads["reset"].switch is switch_ron.RESET
    assert loads["reset_double"].switch is switch_ron.RESET
    assert [load.count for load in driver_edge.LOADS] == [1, 1, 1, 2]
    assert driver_edge.CORNER is switch_ron.SIZING_CORNER


# ------------------------------------------------------------------------------
# Extracted netlists
# ------------------------------------------------------------------------------

def test_instances(tmp_path):
    assert driver_edge.instances(CASES / "extracted.spice", "driver_reset_double") == 5
    with pytest.raises(driver_edge.MeasureError, match="holds no device"):
        driver_edge.instances(CASES / "extracted.spice", "driver_other")
    with pytest.raises(driver_edge.MeasureError, match="not found"):
        driver_edge.instances(CASES / "extracted.spice", "driver_reset")
    with pytest.raises(driver_edge.MeasureError, match="is missing"):
        driver_edge.instances(tmp_path / "absent.spice", "driver_reset")
    cut = tmp_path / "cut.spice"
    cut.write_text("\n".join(_case("extracted.spice").splitlines()[:-1]) + "\n")
    with pytest.raises(driver_edge.MeasureError, match="not closed"):
        driver_edge.instances(cut, "driver_reset_double")


def test_bad_extracted_netlist(tmp_path):
    load = driver_edge.LOADS[2]
    with pytest.raises(driver_edge.MeasureError, match="is missing"):
        driver_edge.edges(load, folder=tmp_path, extracted=tmp_path / "absent.spice")
    with pytest.raises(driver_edge.MeasureError, match="no subcircuit driver_reset"):
        driver_edge.edges(load, folder=tmp_path, extracted=CASES / "extracted.spice")


# ------------------------------------------------------------------------------
# Runner failures and real runs
# ------------------------------------------------------------------------------

def test_missing_bench_and_field():
    with pytest.raises(driver_edge.MeasureError, match="is missing"):
        driver_edge.render("driver_absent.cir")
    with pytest.raises(driver_edge.MeasureError, match="does not fill"):
        driver_edge.render("driver_edge.cir", cell="driver_reset")


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(driver_edge.MeasureError, match="not on PATH"):
        driver_edge.edges(driver_edge.LOADS[0], folder=tmp_path)


def test_missing_standard_cells(tmp_path, monkeypatch):
    (tmp_path / pdk.KIT / "libs.tech" / "klayout").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(driver_edge.MeasureError, match="standard cell netlist .* is missing"):
        driver_edge.stdcells()
    with pytest.raises(driver_edge.MeasureError, match="nokit"):
        driver_edge.stdcells("nokit")


def test_main_fails_past_the_limit(tmp_path, monkeypatch, capsys):
    values = dict(driver_edge.parse(_case("edge_good.out")), on_rise=100.1 * PS)
    load = driver_edge.LOADS[2]
    entry = {"cell": load.driver.name, "stages": driver_edge._sizes(load.driver), "devices": 4,
             "schematic": driver_edge.figures(values)}
    monkeypatch.setattr(driver_edge, "measure", lambda folder, extracted: {"loads": {"reset": entry}})
    assert driver_edge.main(["--folder", str(tmp_path), "--json", str(tmp_path / "edge.json")]) == 1
    assert "FAIL reset (schematic): off-to-on edge of the on line 100.1 ps" in capsys.readouterr().out
    assert (tmp_path / "edge.json").is_file()


def test_main_fails_without_ngspice(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", "")
    assert driver_edge.main(["--folder", str(tmp_path), "--json", str(tmp_path / "edge.json")]) == 1
    assert "ERROR ngspice is not on PATH" in capsys.readouterr().out


def test_reset_driver_meets_the_limit(tmp_path):
    load = next(load for load in driver_edge.LOADS if load.name == "reset")
    result = driver_edge.figures(driver_edge.edges(load, folder=tmp_path))
    for line in ("on", "off"):
        assert 0 < result["off_to_on"][line] <= driver_edge.TARGET
        assert 0 < result["on_to_off"][line] <= driver_edge.LIMIT
        assert 1 / driver_edge.AGREEMENT <= result["ratio"][line] <= driver_edge.AGREEMENT
    folder = tmp_path / f"{load.driver.name}_reset_schematic_{driver_edge.CORNER.name}"
    assert (folder / ".spiceinit").is_file()
    assert "sg13g2_inv_1" in (folder / "deck.cir").read_text()


def test_one_stage_driver_polarity(tmp_path):
    load = driver_edge.LOADS[0]
    params = driver_edge.sized("driver_single", 2.0, stages=1)
    result = driver_edge.figures(driver_edge.edges(load, params, folder=tmp_path))
    assert 0 < result["off_to_on"]["on"] < driver_edge.LIMIT
    assert 0 < result["delay"]["on"] < 1e-9
