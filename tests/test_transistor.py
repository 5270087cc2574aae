# ------------------------------------------------------------------------------
# test_transistor.py    fingered MOS primitive: limits, straps and netlist
# ------------------------------------------------------------------------------

import dataclasses

import pytest

from havsampler import pdk
from havsampler.checks import wide_space
from havsampler.primitives import ParameterError, strap_tracks, transistor

BASE = transistor.TransistorParams(name="tile", kind="nmos", finger_width=1.78, length=1.0, fingers=3)


def changed(**fields):
    return dataclasses.replace(BASE, **fields)


@pytest.fixture(scope="module")
def tiles(tmp_path_factory):
    folder = tmp_path_factory.mktemp("transistor")
    narrow = changed(name="narrow", kind="pmos", finger_width=1.0, length=0.13, fingers=1)
    return {params.name: transistor.generate(params, device_folder=folder) for params in (BASE, narrow)}


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fields, words", [
    ({"kit": "nokit"}, "kit 'nokit' is not supported"),
    ({"kind": "npn"}, "kind 'npn' is not built"),
    ({"finger_width": 0.995}, "at least 1.0 um is needed"),
    ({"finger_width": 10.005}, "above the 10.0 um"),
    ({"finger_width": 1.003}, "off the 0.005 um grid"),
    ({"finger_width": float("nan")}, "is not a number"),
    ({"finger_width": None}, "is not a number"),
    ({"length": 0.125}, "below the kit minimum"),
    ({"length": 0.0}, "must be above zero"),
    ({"fingers": 0}, "whole number from 1 to 40"),
    ({"fingers": 41}, "whole number from 1 to 40"),
    ({"fingers": 2.0}, "whole number from 1 to 40"),
    ({"fingers": True}, "whole number from 1 to 40"),
])
def test_refused(fields, words):
    with pytest.raises(ParameterError, match="tile: .*" + words.replace("(", r"\(").replace(".", r"\.")):
        changed(**fields).check()


@pytest.mark.parametrize("fields", [{"finger_width": 1.0}, {"finger_width": 10.0}, {"length": 0.13},
                                    {"fingers": 1}, {"fingers": 40}])
def test_limits_themselves_pass(fields):
    changed(**fields).check()


# ------------------------------------------------------------------------------
# Straps
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("width", [1.0, 1.1, 1.78, 3.815, 5.38, 10.0])
@pytest.mark.parametrize("run", [0.79, 20.0])
def test_straps_keep_the_metal2_space(width, run):
    size, (low, high) = strap_tracks(width, 2, transistor.PAD, transistor.TRACK_MAX, run)
    assert size >= 0.29 - 1e-9
    assert high - low - size >= pdk.metal_space("Metal2", size, run) - 1e-9
    assert low - size / 2 >= 0 and high + size / 2 <= width + 1e-9


def test_terminals_are_apart_and_wide_enough(tiles):
    for primitive in tiles.values():
        boxes = primitive.facts["terminals"]
        assert sorted(boxes) == ["d", "g", "s"]
        ordered = sorted(boxes.values(), key=lambda box: box[1])
        for lower, upper in zip(ordered, ordered[1:]):
            width = max(lower[3] - lower[1], upper[3] - upper[1])
            run = min(lower[2], upper[2]) - max(lower[0], upper[0])
            assert upper[1] - lower[3] >= pdk.metal_space("Metal2", width, run) - 1e-9
        left, right = primitive.facts["span"]
        assert right - left >= (transistor.LANES - 1) * transistor.LANE + transistor.PAD - 1e-9


def test_no_narrow_space_beside_wide_metal(tiles, tmp_path):
    for name, primitive in tiles.items():
        path = tmp_path / f"{name}.gds"
        primitive.write_gds(path)
        assert wide_space.violations(path) == [], name


def test_gate_line_is_below_the_diffusion(tiles):
    primitive = tiles["tile"]
    assert primitive.facts["terminals"]["g"][3] < primitive.facts["activ"][1]
    assert primitive.facts["terminals"]["d"][1] > primitive.facts["terminals"]["s"][3]


def test_netlist_gives_the_whole_width(tiles):
    assert "XM d g s b sg13_lv_nmos w=5.34u l=1u ng=3" in tiles["tile"].spice
    assert "XM d g s b sg13_lv_pmos w=1u l=0.13u ng=1" in tiles["narrow"].spice
    assert tiles["tile"].ports == ["d", "g", "s", "b"]
