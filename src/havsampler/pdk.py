# ------------------------------------------------------------------------------
# pdk.py    SG13G2 layers, design rules and kit paths
# ------------------------------------------------------------------------------

import os
from pathlib import Path

KIT = "ihp-sg13g2"
GRID = 0.005


class KitError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "nSD":       (7, 0),
    "Metal1":    (8, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Metal2":    (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "MIM":       (36, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "Vmim":      (129, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}

PIN_DATATYPE = 2
TEXT_DATATYPE = 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


def layer(name):
    return LAYERS[name]


def pin_layer(metal):
    return (LAYERS[metal][0], PIN_DATATYPE)


def text_layer(metal):
    return (LAYERS[metal][0], TEXT_DATATYPE)


# ------------------------------------------------------------------------------
# Design rules (um), from the SG13G2 layout rules
# ------------------------------------------------------------------------------

# metal: minimum width, minimum space
METAL_RULES = {
    "Metal1":    (0.16, 0.18),
    "Metal2":    (0.20, 0.21),
    "Metal3":    (0.20, 0.21),
    "Metal4":    (0.20, 0.21),
    "Metal5":    (0.20, 0.21),
    "TopMetal1": (1.64, 1.64),
    "TopMetal2": (2.00, 2.00),
}

# Wider lines need more space over a long parallel run (M1.e, M1.f, Mn.e, Mn.f
# for Metal2 to Metal5): wider than, run longer than, space. A line counts as
# wide when it is wider than the first figure across, so 0.39 um of Metal2 is not.
WIDE_METAL_RULES = {
    "Metal1": ((0.30, 1.0, 0.22), (10.0, 10.0, 0.60)),
    "Metal2": ((0.39, 1.0, 0.24), (10.0, 10.0, 0.60)),
    "Metal3": ((0.39, 1.0, 0.24), (10.0, 10.0, 0.60)),
    "Metal4": ((0.39, 1.0, 0.24), (10.0, 10.0, 0.60)),
    "Metal5": ((0.39, 1.0, 0.24), (10.0, 10.0, 0.60)),
}


def metal_space(metal, width, run):
    """Least space beside a line WIDTH um wide (the wider of the two) over a parallel RUN um long."""
    if metal not in METAL_RULES:
        raise KeyError(f"no space rule for {metal!r}")
    if width < 0 or run < 0:
        raise ValueError(f"{metal}: width {width} um and run {run} um must not be negative")
    space = METAL_RULES[metal][1]
    for wider, longer, wide_space in WIDE_METAL_RULES.get(metal, ()):
        if width > wider + 1e-9 and run > longer + 1e-9:
            space = max(space, wide_space)
    return space


# cut: size, space, enclosure by the metal below, enclosure by the metal above
CUT_RULES = {
    "Via1":    (0.19, 0.29, 0.05, 0.05),
    "Via2":    (0.19, 0.29, 0.05, 0.05),
    "Via3":    (0.19, 0.29, 0.05, 0.05),
    "Via4":    (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
    "TopVia2": (0.90, 1.06, 0.50, 0.50),
}

CONT_SIZE = 0.16
CONT_SPACE = 0.20
CONT_ACTIV_ENCLOSURE = 0.07
CONT_METAL1_ENCLOSURE = 0.05
PSD_ACTIV_ENCLOSURE = 0.03
TAP_MIN_WIDTH = 0.78

MIM_MIN_SIDE = 1.14
MIM_SPACE = 0.60
MIM_METAL5_ENCLOSURE = 0.60
MIM_TOPMETAL1_INSET = 0.12
MIM_TOPMETAL1_SPACE = 0.60
MIM_MAX_AREA = 5625.0
CMIM_AREA_CAP = 1.5e-3     # F/m2
CMIM_PERIMETER_CAP = 40e-12  # F/m

SLIT_FREE_WIDTH = 30.0


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


# ------------------------------------------------------------------------------
# Kit paths
# ------------------------------------------------------------------------------

def kit_root(kit=KIT):
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not supported; this library draws for {KIT} only")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    path = Path(root) / kit
    if not (path / "libs.tech" / "klayout").is_dir():
        raise KitError(f"the kit {kit} was not found under PDK_ROOT ({path})")
    return path


def klayout_path(kit=KIT):
    return kit_root(kit) / "libs.tech" / "klayout"
