# ------------------------------------------------------------------------------
# pair_cells.py    differential pair cells of the gm-stage
# ------------------------------------------------------------------------------

from ..primitives import differential_pair

# input pair and CMFB pair at the sizes of the sizing record (make sizing), input
# pair gm/Id 9.33 at 65 uA per side (tt, 27 C) and 10.6 at ff, -40 C
INPUT_PAIR = differential_pair.DifferentialPairParams(
    name="differential_pair_input", kind="pmos", width=2.75, length=0.25, fingers=4)

CMFB_PAIR = differential_pair.DifferentialPairParams(
    name="differential_pair_cmfb", kind="nmos", width=1.81, length=1.0, fingers=4)
