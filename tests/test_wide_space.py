# ------------------------------------------------------------------------------
# test_wide_space.py    wide-metal space rules, strap and bus spacing
# ------------------------------------------------------------------------------

import json

import gdstk
import pytest

from havsampler import pdk
from havsampler.checks import wide_space
from havsampler.checks.centroid import CheckError
from havsampler.measure import switch_ron
from havsampler.primitives import ParameterError, strap_tracks, transmission_gate

import casebuild

CASES = json.loads((casebuild.CASES / "wide_space" / "cases.json").read_text())


def write_case(boxes, path):
    cell = gdstk.Cell("case")
    for metal, x0, y0, x1, y1 in boxes:
        number, datatype = pdk.layer(metal)
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


# ------------------------------------------------------------------------------
# Rule table
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("metal, width, run, space", [
    ("Metal2", 0.39, 5.0, 0.21),
    ("Metal2", 0.395, 5.0, 0.24),
    ("Metal2", 0.395, 1.0, 0.21),
    ("Metal2", 0.395, 1.005, 0.24),
    ("Metal2", 10.0, 20.0, 0.24),
    ("Metal2", 10.005, 10.0, 0.24),
    ("Metal2", 10.005, 10.005, 0.60),
    ("Metal5", 0.395, 1.005, 0.24),
    ("Metal1", 0.30, 2.0, 0.18),
    ("Metal1", 0.305, 2.0, 0.22),
    ("Metal1", 10.005, 10.005, 0.60),
    ("TopMetal1", 20.0, 20.0, 1.64),
])
def test_metal_space_at_and_past_each_limit(metal, width, run, space):
    assert pdk.metal_space(metal, width, run) == pytest.approx(space)


def test_metal_space_refuses_bad_input():
    with pytest.raises(KeyError, match="Metal9"):
        pdk.metal_space("Metal9", 1.0, 1.0)
    with pytest.raises(ValueError, match="negative"):
        pdk.metal_space("Metal2", -0.4, 2.0)
    with pytest.raises(ValueError, match="negative"):
        pdk.metal_space("Metal2", 0.4, -2.0)


# ------------------------------------------------------------------------------
# Straps and buses
# ------------------------------------------------------------------------------

def test_strap_width_by_hand():
    # 2.75 um over three straps is a 0.915 um pitch: 0.70 um at 0.21 um on a
    # short run, 0.67 um at 0.24 um on a long one
    assert strap_tracks(2.75, 3, 0.29, 1.0, 0.9)[0] == pytest.approx(0.70)
    assert strap_tracks(2.75, 3, 0.29, 1.0, 5.0)[0] == pytest.approx(0.67)
    assert strap_tracks(2.75, 3, 0.29, 1.0, 5.0)[1] == pytest.approx([0.46, 1.375, 2.29])


def test_straps_that_do_not_fit_are_refused():
    assert strap_tracks(1.5, 3, 0.29, 1.0, 5.0)[0] == pytest.approx(0.29)
    with pytest.raises(ParameterError, match="do not fit"):
        strap_tracks(1.495, 3, 0.29, 1.0, 5.0)


def test_bus_space_of_the_built_switches(tmp_path):
    spaces = {}
    for params in (switch_ron.SHARE, switch_ron.RESET, switch_ron.INTEGRATE):
        device = transmission_gate._device(params, "nmos", tmp_path / "devices")
        spaces[params.name] = transmission_gate.bus_space(device["finger"], device["strips"])
    assert spaces == pytest.approx({"switch_pair_share": 0.24, "switch_pair_reset": 0.21,
                                    "switch_pair_integrate": 0.21})


@pytest.mark.parametrize("finger, fingers, space", [(20.0, 8, 0.24), (40.0, 4, 0.24), (40.0, 40, 0.60),
                                                    (20.21, 40, 0.24), (20.215, 40, 0.60)])
def test_bus_space_grows_with_the_buses(finger, fingers, space):
    strips = [(index * 0.75, 0.0, index * 0.75 + 0.16, finger) for index in range(fingers + 1)]
    assert transmission_gate.bus_space(finger, strips) == pytest.approx(space)


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(CASES))
def test_cases(tmp_path, name):
    case = CASES[name]
    found = wide_space.violations(write_case(case["boxes"], tmp_path / f"{name}.gds"))
    assert [(rule, distance) for rule, _, _, distance, _ in found] == [tuple(item) for item in case["found"]]


def test_place_and_distance_by_hand(tmp_path):
    path = write_case(CASES["m2_wide_below_at_0235"]["boxes"], tmp_path / "case.gds")
    assert wide_space.violations(path) == [("M2.e", 1.0, 0.5175, 0.235, 0.24)]


def test_bad_input_fails(tmp_path):
    with pytest.raises(CheckError, match="no such layout"):
        wide_space.violations(tmp_path / "missing.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(CheckError, match="cannot be read"):
        wide_space.violations(garbled)


def test_command_line(tmp_path, capsys):
    (tmp_path / "gds").mkdir()
    write_case(CASES["m2_wide_at_024"]["boxes"], tmp_path / "gds" / "clean.gds")
    write_case(CASES["m2_wide_below_at_0235"]["boxes"], tmp_path / "gds" / "close.gds")
    assert wide_space.main(["--build", str(tmp_path), "clean"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "WIDE SPACE PASS"
    assert wide_space.main(["--build", str(tmp_path), "clean", "close"]) == 1
    out = capsys.readouterr().out
    assert "close: M2.e 0.235 um at (1, 0.5175) against 0.24 um" in out and out.splitlines()[-1] == "WIDE SPACE FAIL"
    assert wide_space.main(["--build", str(tmp_path), "absent"]) == 1
    assert "absent: ERROR" in capsys.readouterr().out
