# ------------------------------------------------------------------------------
# casebuild.py    layouts drawn from the JSON test cases
# ------------------------------------------------------------------------------

import json
from pathlib import Path

import gdstk

from havsampler import pdk

CASES = Path(__file__).parent / "cases"


def load(kind, name):
    return json.loads((CASES / kind / f"{name}.json").read_text())


def names(kind):
    return sorted(path.stem for path in (CASES / kind).glob("*.json"))


def centroid_gds(case, path):
    """MIM units with a TopMetal1 plate each, labelled with the unit's net."""
    side = case["side"]
    inset = pdk.MIM_TOPMETAL1_INSET
    cell = gdstk.Cell("case")
    mim, plate = pdk.layer("MIM"), pdk.layer("TopMetal1")
    text = pdk.text_layer("TopMetal1")
    for x, y, net in case["units"]:
        cell.add(gdstk.rectangle((x, y), (x + side, y + side), layer=mim[0], datatype=mim[1]))
        cell.add(gdstk.rectangle((x + inset, y + inset), (x + side - inset, y + side - inset),
                                 layer=plate[0], datatype=plate[1]))
        if net:
            cell.add(gdstk.Label(net, (x + side / 2, y + side / 2), layer=text[0], texttype=text[1]))
    for x, y, net in case.get("extra_labels", []):
        cell.add(gdstk.Label(net, (x, y), layer=text[0], texttype=text[1]))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def rings_gds(case, path):
    """Guard rings drawn by the generator, cut and added to where the case says; returns (path, facts)."""
    from havsampler import cells
    from havsampler.primitives import capacitor_array, guard_ring

    if "array" in case:
        params = cells.CELLS[case["array"]][1]
        primitive = capacitor_array.generate(params, device_folder=path.parent / "devices")
        cell, facts = primitive.cell, primitive.facts
        pitch = params.unit_side + capacitor_array.GAP
        for row, column in case.get("remove_units", []):
            for reference in list(cell.references):
                x, y = reference.origin
                if abs(x - column * pitch) < 1e-6 and abs(y - row * pitch) < 1e-6:
                    cell.remove(reference)
        primitive.write_gds(path)
        return path, facts

    cell = gdstk.Cell("case")
    facts = {"rings": []}
    for index, ring in enumerate(case["rings"]):
        params = guard_ring.GuardRingParams(f"ring{index}", ring["inner"][0], ring["inner"][1], kind=ring["kind"])
        facts["rings"].append(guard_ring.expected(params, *ring["origin"]))
        if case.get("draw", [True] * len(case["rings"]))[index]:
            guard_ring.draw(cell, params, *ring["origin"])
    for cut in case.get("cut", []):
        layer, datatype = pdk.layer(cut["layer"])
        x0, y0, x1, y1 = cut["box"]
        kept = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
        for polygon in kept:
            cell.remove(polygon)
        cell.add(*gdstk.boolean(kept, gdstk.rectangle((x0, y0), (x1, y1)), "not", layer=layer, datatype=datatype))
    shapes = case.get("add", [])
    if "mim" in case:
        shapes = [{"layer": "MIM", "box": case["mim"]}, *shapes]
    for shape in shapes:
        layer, datatype = pdk.layer(shape["layer"])
        x0, y0, x1, y1 = shape["box"]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path, facts


# ------------------------------------------------------------------------------
# Reading built layouts
# ------------------------------------------------------------------------------

def built_layout(primitive, path):
    """Write PRIMITIVE to PATH and read it back; returns (primitive, layout, path)."""
    import klayout.db as kdb

    primitive.write_gds(path)
    layout = kdb.Layout()
    layout.read(str(path))
    return primitive, layout, path


def region(layout, name, datatype=0):
    import klayout.db as kdb

    number = pdk.LAYERS[name][0]
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(number, datatype))).merged()


def labels(layout, metal):
    """Text labels on METAL in the top cell, each name once, by name."""
    layer = layout.layer(*pdk.text_layer(metal))
    found = {}
    shapes = layout.top_cell().begin_shapes_rec(layer)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            assert shape.text_string not in found, shape.text_string
            found[shape.text_string] = shape.dtext.transformed(shapes.dtrans())
        shapes.next()
    return found
