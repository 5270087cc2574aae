# ------------------------------------------------------------------------------
# test_driver.py    switch gate driver generator
# ------------------------------------------------------------------------------

from dataclasses import replace

import klayout.db as kdb
import pytest

from havsampler import cells, pdk
from havsampler.checks import rings
from havsampler.measure import driver_edge
from havsampler.primitives import ParameterError, driver

import casebuild

Stage = driver.InverterStage
GOOD = driver.DriverParams("driver", (Stage(1.5, 3.0), Stage(4.5, 9.0)))

# one stage of single fingers, odd and even finger counts, the largest library cell
MATRIX = {
    "single": driver.DriverParams("driver_single", (Stage(0.5, 1.0),)),
    "fingers": driver.DriverParams("driver_fingers", (Stage(0.32, 0.64), Stage(3.0, 6.0, 3, 2))),
    "library": driver_edge.RESET_DOUBLE,
}


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def _output(**fields):
    return replace(GOOD, stages=(GOOD.stages[0], replace(GOOD.stages[1], **fields)))


@pytest.mark.parametrize("params, words", [
    (replace(GOOD, kit="nokit"), ["driver:", "kit = 'nokit'", "ihp-sg13g2"]),
    (replace(GOOD, length=0.132), ["driver:", "length = 0.132 um", "off the 0.005 um grid"]),
    (replace(GOOD, length=0.125), ["driver:", "length = 0.125 um", "below the kit minimum 0.13 um"]),
    (_output(pmos_width=9.002), ["stages[1].pmos_width = 9.002 um", "off the 0.005 um grid"]),
    (_output(nmos_width=0.145, nmos_fingers=1), ["stages[1].nmos_width = 0.145 um", "kit minimum 0.15 um"]),
    (_output(nmos_width=0.0), ["stages[1].nmos_width = 0.0 um", "kit minimum 0.15 um"]),
    (_output(nmos_fingers=0), ["stages[1].nmos_fingers = 0", "at least 1"]),
    (_output(pmos_fingers=-2), ["stages[1].pmos_fingers = -2", "at least 1"]),
    (_output(pmos_fingers=2.0), ["stages[1].pmos_fingers = 2.0", "whole number"]),
    (_output(pmos_width=10.0, pmos_fingers=3), ["stages[1].pmos_width = 10 um", "3.33333 um fingers", "grid"]),
    (_output(nmos_width=0.63, nmos_fingers=2), ["stages[1].nmos_width = 0.63 um", "0.315 um fingers",
                                                "below the 0.32 um"]),
    (_output(pmos_width=20.01, pmos_fingers=2), ["stages[1].pmos_width = 20.01 um", "10.005 um fingers",
                                                 "above the 10.0 um limit"]),
    (replace(GOOD, stages=()), ["driver:", "stages = 0", "one or two"]),
    (replace(GOOD, stages=GOOD.stages * 2), ["stages = 4", "one or two"]),
    (replace(GOOD, stages=[Stage(1.5, 3.0)]), ["stages = 1", "tuple"]),
    (replace(GOOD, stages=(GOOD.stages[0], (4.5, 9.0))), ["stages[1]", "not an InverterStage"]),
])
def test_refusals(params, words):
    with pytest.raises(ParameterError) as refused:
        params.check()
    for word in words:
        assert word in str(refused.value)


@pytest.mark.parametrize("params", [
    replace(GOOD, length=0.13),
    _output(nmos_width=0.64, nmos_fingers=2),
    _output(pmos_width=20.0, pmos_fingers=2),
    _output(nmos_width=0.32),
    replace(GOOD, stages=(Stage(4.5, 9.0),)),
])
def test_limits_accepted(params):
    params.check()


def test_netlist_refuses_bad_parameters():
    with pytest.raises(ParameterError, match="at least 1"):
        driver.spice(_output(nmos_fingers=0))


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("driver")
    built = {}
    for key, params in MATRIX.items():
        primitive = driver.generate(params, device_folder=folder / "devices")
        built[key] = casebuild.built_layout(primitive, folder / f"{params.name}.gds")
    return built


def _channels(layout, primitive):
    """Drawn channels of each stage, split into NMOS and PMOS by the n-well."""
    channels = casebuild.region(layout, "Activ") & casebuild.region(layout, "GatPoly")
    well = casebuild.region(layout, "NWell")
    kinds = {"nmos": channels - well, "pmos": channels & well}
    found = []
    for left, right in primitive.facts["stages_um"]:
        span = kdb.Region(kdb.Box(round(left / layout.dbu), -10 ** 9, round(right / layout.dbu), 10 ** 9))
        found.append({kind: region & span for kind, region in kinds.items()})
    return found


@pytest.mark.parametrize("key", list(MATRIX))
def test_netlist_matches_layout(layouts, key):
    primitive, layout, _ = layouts[key]
    params = primitive.params

    # channels drawn in each stage: one per finger, the length by the finger width
    drawn = _channels(layout, primitive)
    assert len(drawn) == len(params.stages)
    total = casebuild.region(layout, "Activ") & casebuild.region(layout, "GatPoly")
    assert total.count() == params.device_count
    for stage, channels in zip(params.stages, drawn):
        for kind in driver.MODELS:
            assert channels[kind].count() == stage.fingers(kind), kind
            for polygon in channels[kind].each():
                box = polygon.bbox()
                assert box.width() * layout.dbu == pytest.approx(params.length)
                assert box.height() * layout.dbu == pytest.approx(stage.width(kind) / stage.fingers(kind))

    # the subcircuit: ports, one NMOS and one PMOS per stage with the drawn sizes, chained in to out
    lines = primitive.spice.splitlines()
    header = next(line for line in lines if line.startswith(".subckt"))
    assert header.split()[2:] == driver.PORTS
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == 2 * len(params.stages)
    nets = ["in", "mid", "out"] if len(params.stages) == 2 else ["in", "out"]
    for index, stage in enumerate(params.stages):
        for kind, rail in (("nmos", "vss"), ("pmos", "vdd")):
            words = next(words for words in devices if words[0] == f"XM{kind[0].upper()}{index + 1}")
            assert words[1:6] == [nets[index + 1], nets[index], rail, rail, driver.MODELS[kind]]
            values = dict(word.split("=") for word in words[6:])
            assert values == {"w": f"{stage.width(kind):g}u", "l": f"{params.length:g}u",
                              "ng": str(stage.fingers(kind))}

    # every port labelled once, on metal
    assert sorted(casebuild.labels(layout, "Metal2")) == ["in", "out"]
    assert sorted(casebuild.labels(layout, "Metal1")) == ["vdd", "vss"]


@pytest.mark.parametrize("key", list(MATRIX))
def test_rings_are_whole(layouts, key):
    primitive, _, path = layouts[key]
    assert [ring["kind"] for ring in primitive.facts["rings"]] == ["ptap", "ntap"]
    assert [ring["net"] for ring in primitive.facts["rings"]] == ["vss", "vdd"]
    assert rings.check(path, primitive.facts) == []


@pytest.mark.parametrize("key", list(MATRIX))
def test_stages_are_centred(layouts, key):
    primitive, layout, _ = layouts[key]
    for (left, right), channels in zip(primitive.facts["stages_um"], _channels(layout, primitive)):
        for kind, region in channels.items():
            box = region.bbox()
            assert (box.left + box.right) * layout.dbu / 2 == pytest.approx((left + right) / 2, abs=pdk.GRID), kind

    # both rings over the same columns, the pins inside them
    ptap, ntap = (ring["outer"] for ring in primitive.facts["rings"])
    assert (ptap[0], ptap[2]) == (ntap[0], ntap[2])
    assert ptap[3] < ntap[1]
    labels = casebuild.labels(layout, "Metal2")
    for name in ("in", "out"):
        assert ptap[0] < labels[name].x < ptap[2]
    assert labels["in"].x < labels["out"].x


def test_library_cells_are_listed():
    for load in driver_edge.LOADS:
        assert cells.CELLS[load.driver.name] == (driver.generate, load.driver)
