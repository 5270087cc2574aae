# ------------------------------------------------------------------------------
# test_capacitor_array.py    capacitor array generator
# ------------------------------------------------------------------------------

import dataclasses
import re

import gdstk
import pytest

from havsampler import cells, pdk
from havsampler.primitives import ParameterError, capacitor_array

FILTER = cells.FILTER_ARRAY


def changed(**fields):
    return dataclasses.replace(FILTER, **fields)


@pytest.mark.parametrize("params, message", [
    (changed(unit_side=0.0), "above zero"),
    (changed(unit_side=-14.09), "above zero"),
    (changed(unit_side=14.092), "off the"),
    (changed(unit_side=10.0), "two top-plate tracks"),
    (changed(unit_side=80.0), "exceeds"),
    (changed(rows=0), "at least one"),
    (changed(groups=()), "no groups"),
    (changed(groups=(("a", 12), ("a", 12))), "must differ"),
    (changed(groups=(("vss", 12), ("a", 12))), "must differ"),
    (changed(groups=(("a", 0), ("b", 24))), "at least one"),
    (changed(groups=("ca", "cb")), r"group 'ca' is not a \(name, units\) pair"),
    (changed(groups=(("ca", 12, 1), ("cb", 12))), "not a .name, units. pair"),
    (changed(groups=((4, "ca"), ("cb", 20))), "not a .name, units. pair"),
    (changed(groups=(("ca", True), ("cb", 23))), "whole number"),
    (changed(groups=(("a", 4), ("b", 4))), "hold 8 units"),
    (changed(kit="nokit"), "nokit"),
])
def test_refusals(params, message):
    with pytest.raises(ParameterError, match=message):
        params.check()


def test_odd_groups_refused():
    params = changed(groups=(("a", 3), ("b", 21)))
    with pytest.raises(ParameterError, match="odd unit counts"):
        capacitor_array.placement(params)


def test_column_with_three_groups_refused():
    params = dataclasses.replace(cells.PAIR_ARRAY, groups=(("a", 2), ("b", 2), ("c", 4)), rows=4, columns=2)
    with pytest.raises(ParameterError, match="holds 3 groups"):
        capacitor_array.column_tracks(params, capacitor_array.placement(params))


@pytest.mark.parametrize("params", [cells.FILTER_ARRAY, cells.PAIR_ARRAY])
def test_placement_is_point_symmetric(params):
    places = capacitor_array.placement(params)
    assert len(places) == params.rows * params.columns
    for (row, column), net in places.items():
        assert places[(params.rows - 1 - row, params.columns - 1 - column)] == net
    for net, units in params.groups:
        assert sum(1 for value in places.values() if value == net) == units


def test_unit_capacitance_hand_value():
    # 1.5 fF/um2 x 14.09^2 um2 + 0.04 fF/um x 4 x 14.09 um = 297.79 + 2.25 fF
    assert FILTER.unit_capacitance * 1e15 == pytest.approx(300.04, abs=0.02)
    assert cells.PAIR_ARRAY.unit_capacitance * 1e15 == pytest.approx(200.22, abs=0.02)


@pytest.mark.parametrize("name", ["cap_array_filter", "cap_array_pair"])
def test_layout_and_netlist_agree(built, name):
    params = cells.CELLS[name][1]
    library = gdstk.read_gds(str(built / "gds" / f"{name}.gds"))
    top, = library.top_level()
    mims = top.get_polygons(layer=pdk.layer("MIM")[0], datatype=pdk.layer("MIM")[1])
    spice = (built / "netlist" / f"{name}.spice").read_text()
    units = re.findall(r"^X[CD]\d+ (\S+) (\S+) cap_cmim", spice, re.MULTILINE)
    ring = 2 * (params.rows + params.columns) + 4
    assert len(mims) == len(units) == params.rows * params.columns + ring
    assert sum(1 for top_plate, bottom in units if top_plate == bottom == "vss") == ring
    labels = {label.text for label in top.get_labels(depth=0)}
    assert labels == {net for net, _ in params.groups} | {"vss"}
    header = re.search(r"^\.subckt (\S+) (.*)$", spice, re.MULTILINE)
    assert header.group(1) == name
    assert header.group(2).split() == [net for net, _ in params.groups] + ["vss"]
