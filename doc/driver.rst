.. ----------------------------------------------------------------------------
.. driver.rst    switch gate drivers, sizes and edges
.. ----------------------------------------------------------------------------

==============
Switch drivers
==============

Every on line (the NMOS gates of a switch pair) and every off line (the PMOS
gates) is driven by an inverter driver of the project's own. The clock
generator gives each phase and its complement at logic level from kit cells
on vddd, and a kit cell of the clock generator (an inverter, an AOI or an
OAI gate, doc/clock_generator.rst) feeds each driver. A driver is two
inverter stages in one cell, drawn with a few wide fingers,
because signoff's extraction writes every finger as a device of its own and
the extracted sampler may hold at most 500 device instances. The layout and
the SPICE subcircuit come from one parameter object of the ``driver``
generator.


1  Driver cell
--------------

The NMOS devices of both stages are placed in one row inside a ptap ring,
and the PMOS devices in a row above it inside an n-well closed by an ntap
ring. The NMOS and PMOS of a stage are centred on one column. Each gate is
contacted at one end through a poly bar and a Metal1 strap with a Metal2
line, below the NMOS row and above the PMOS row. Sources run on Metal1
straight into the ring of their row, and drains are collected on Metal2 over
the fingers. Vertical Metal2 risers carry the input, the node between the
stages and the output across the two rings.

The ports are listed in the following table.

====  =======  ==========================================================
Port  Layer    Function
====  =======  ==========================================================
in    Metal2   input, from a kit gate of the clock generator
out   Metal2   gate line of the switch pairs
vdd   Metal1   ntap ring and n-well, the switch supply (vddd)
vss   Metal1   ptap ring and substrate
====  =======  ==========================================================

The parameters are the cell name, one or two stages (each with NMOS and PMOS
widths in total over their fingers, and a finger count for each), one gate
length for every device and the kit. The generator refuses a size off the
5 nm grid, a length below 0.13 µm, a width below 0.15 µm (the kit's minima),
fewer than one finger, a finger narrower than 0.32 µm (contacts, a Via1
landing and the Metal1 minimum area on a drain strip) or wider than 10 µm,
and any kit other than ihp-sg13g2. Each refusal names the cell, the field,
its value and the limit.

The 10 µm limit comes from the gate poly. A finger contacted at one end has a
distributed gate time constant of Rsh Cg W² / 3, which is 4 ps for 10 µm at
8 Ω/sq (salicided poly, worst case) and 15 fF/µm² (ss, −40 °C, in inversion).
This is small beside the 80 ps edge target.


2  One stage or two
-------------------

A one-stage driver loads the kit inverter with its whole gate, so above a
certain width the kit inverter's edge limits the driver's own edge and a
wider driver is slower. The fastest off-to-on edge of a one-stage driver
(NMOS half the PMOS) is given in the following table for each load.

============  ===================  ======================
Load          Fastest edge (ps)    Output PMOS (µm)
============  ===================  ======================
integrate     38.7                 6
share         120.5                24
reset         81.5                 13
reset_double  111.8                18
============  ===================  ======================

A single stage cannot drive a share pair or two reset pairs within the
100 ps limit, and on one reset pair it misses the 80 ps target of section 5.
The drivers therefore have two stages. Every driver has the same first
stage, PMOS/NMOS 3/1.5 µm, so that each kit gate of the clock generator
drives the same load and the gaps between the phases follow from its
netlist (doc/clock_generator.rst, section 9). It is a third of the reset
driver's output stage, larger than the integrate driver's and an eighth of
the share driver's. The NMOS is half the PMOS in both stages, and every gate
is 0.13 µm long.


3  Loads
--------

The four kinds of load are listed in the following table. The switch pairs
are their schematic subcircuits, without the wiring of their layout. The
switch sizes are read from the switch sizing (havsampler.measure.switch_ron,
doc/switch_sizing.rst), and the line capacitance is the charge drawn by the
gate line between 0.3 V and 0.9 V, divided by 0.6 V, at ss, −40 °C.

============  ========================  ===================================  ============  ============
Load          Phases                    Switch pairs on each line            On line (fF)  Off line (fF)
============  ========================  ===================================  ============  ============
integrate     int1, int2, intov         one switch_pair_integrate, 10/10 µm  27.9          26.0
share         share1, share2, share12   one switch_pair_share, 160/160 µm    331.3         372.2
reset         reset1, reset2            one switch_pair_reset, 60/60 µm      141.5         158.4
reset_double  reset12                   two switch_pair_reset (S9 and S10)   282.9         316.7
============  ========================  ===================================  ============  ============

The switch terminals are held at vcm = 0.6 V, so an NMOS channel forms only
once its gate is a threshold voltage above 0.6 V. Over the measured swing the
line capacitance is therefore smaller than the gate capacitance of the
switches when they are on, and it depends on their thresholds.


4  Sizes
--------

The four cells are given in the following table. Widths are totals over the
fingers given after them, areas are the bounding boxes reported by signoff,
and the extracted devices are counted in signoff's extracted netlist of each
cell.

===================  ===============  ===============  ===============  ===============  ======  =========
Cell                 First PMOS       First NMOS       Output PMOS      Output NMOS      Area    Extracted
                     (µm, fingers)    (µm, fingers)    (µm, fingers)    (µm, fingers)    (µm²)   devices
===================  ===============  ===============  ===============  ===============  ======  =========
driver_integrate     3, 1             1.5, 1           2, 1             1, 1             138.5   4
driver_share         3, 1             1.5, 1           24, 3            12, 2            252.8   7
driver_reset         3, 1             1.5, 1           9, 1             4.5, 1           223.4   4
driver_reset_double  3, 1             1.5, 1           17, 2            8.5, 1           270.3   5
===================  ===============  ===============  ===============  ===============  ======  =========

All four cells pass DRC, LVS and parasitic extraction in signoff, and their
rings pass the ring check. With one driver on each on line and each off line
of the phases in section 3, the nine phases need 18 drivers, which extract as
92 devices (3 × 2 × 4 for the integrate phases, 3 × 2 × 7 for the share
phases, 2 × 2 × 4 for reset1 and reset2, and 2 × 5 for reset12). Strobe is a
block output and has no driver of this kind.


5  Edges
--------

The testbench drives each phase and its complement with ideal 20 ps edges
into two sg13g2_inv_1 cells of the kit's standard cell netlist. Each kit
inverter feeds one driver, and the driver's output reaches its gate line
through a 0 V sense source. The on line rises while the off line falls (off
to on), and 2 ns later both return (on to off). A switch conducts while its
NMOS gate is above 0.3 V or its PMOS gate below 0.9 V, and it is fully on
above 0.9 V (NMOS) or below 0.3 V (PMOS). Every edge is therefore timed
between 0.3 V and 0.9 V. The off-to-on edge must be at most 100 ps for every
switch at ss, −40 °C, and the drivers are sized for 80 ps on the schematic
switch pairs to leave room for the wiring of their layout and of the gate
lines in the top, which is not drawn yet.

The edges at ss, −40 °C are given in the following table, in ps, on the
driver's subcircuit and on signoff's extraction of the cell (C only). The
delay runs from the phase crossing 0.6 V at the kit inverter's input to the
switch starting to conduct, and it is given for information.

============  ==========  =======  ========  =======  ========  =======  ========
Load          Netlist     Off to on          On to off          Delay
------------  ----------  -----------------  -----------------  -----------------
\             \           on line  off line  on line  off line  on line  off line
============  ==========  =======  ========  =======  ========  =======  ========
integrate     subcircuit  65.7     60.5      64.3     61.5      122.1    110.8
integrate     extracted   68.7     63.6      67.5     64.5      128.0    116.6
share         subcircuit  79.4     78.4      68.1     85.1      208.8    202.5
share         extracted   79.0     78.4      68.5     85.0      207.4    196.2
reset         subcircuit  78.8     74.5      66.8     86.7      161.0    151.1
reset         extracted   79.5     74.8      67.3     87.4      161.2    149.4
reset_double  subcircuit  86.9     80.8      71.5     94.9      194.2    184.3
reset_double  extracted   86.5     80.0      71.1     94.6      193.2    179.1
============  ==========  =======  ========  =======  ========  =======  ========

Every off-to-on edge is within the 100 ps limit, on the subcircuit and on
the extraction, and every one but the on line of reset_double is within the
80 ps target, which that line passes by 6.9 ps (subcircuit) and 6.5 ps
(extraction). The on line rises through the output PMOS and is the slower of
the two off-to-on edges. The on-to-off edge of the off line, also pulled up
by a PMOS, is the slowest edge of each driver and passes 80 ps on the reset
drivers. It has no limit of its own, because the break-before-make gaps are
measured at the switch gates of the clock generator with its drivers and of
the extracted top.


6  Sizing sweep
---------------

Two-stage drivers with the common first stage and every output PMOS width
from 1.5 µm to 20 µm (1 µm steps from 2 µm), 24 µm and 30 µm were simulated
on every load. Part of the sweep is given in the following table, as the
worse off-to-on edge of the two lines in ps.

===========  =========  ======  ======  ============
Output PMOS  integrate  share   reset   reset_double
(µm)
===========  =========  ======  ======  ============
1.5          84.5       1061.5  455.4   904.1
2            65.7       771.9   332.3   657.7
4            38.3       362.5   158.9   310.1
8            28.1       188.7   86.5    162.6
9            27.7       169.6   78.8    146.4
10           27.7       154.4   72.9    133.5
16           29.0       103.1   54.9    90.4
17           29.7       98.7    53.9    86.9
18           30.5       95.0    53.1    83.9
20           32.1       89.1    52.3    79.4
24           33.1       79.4    50.3    71.6
===========  =========  ======  ======  ============

The smallest widths within 80 ps are 2 µm (integrate), 24 µm (share), 9 µm
(reset) and 20 µm (reset_double). The cells use the first three, and
driver_reset_double keeps 17 µm, whose 86.9 ps is within the 100 ps limit,
because the clock generator's gaps are set on its present delays.


7  Hand comparison
------------------

Each off-to-on edge is compared with C ΔV / I. C is the gate line's
capacitance from section 3 plus the driver's own output capacitance (an AC
simulation of the driver alone with its output held at 0.6 V), ΔV is 0.6 V,
and I is the output stage's saturation current with its gate fully driven and
its output held at 0.6 V. The figures at ss, −40 °C are given in the
following table.

============  ========  =========  =========  ========  ==========  =========  =====
Load          Line      Line C     Own C      I         C ΔV / I    Simulated  Ratio
                        (fF)       (fF)       (mA)      (ps)        (ps)
============  ========  =========  =========  ========  ==========  =========  =====
integrate     on        27.9       3.1        0.296     62.9        65.7       1.04
integrate     off       26.0       3.4        0.297     59.3        60.5       1.02
share         on        331.2      82.3       3.470     71.5        79.4       1.11
share         off       372.2      129.9      4.276     70.4        78.4       1.11
reset         on        141.5      21.2       1.299     75.1        78.8       1.05
reset         off       158.4      29.0       1.561     72.0        74.5       1.03
reset_double  on        282.9      50.6       2.456     81.5        86.9       1.07
reset_double  off       316.7      77.9       3.128     75.7        80.8       1.07
============  ========  =========  =========  ========  ==========  =========  =====

For the reset on line, (141.5 + 21.2) fF × 0.6 V / 1.299 mA = 75.1 ps against
78.8 ps simulated. The simulated edge is slightly slower because the output
stage's gate is still moving when the output starts, and because the current
falls near the end of the swing. The measurement fails when a ratio on the
subcircuit or the extraction leaves the band from 1/1.4 to 1.4, which a
factor of two in C, I or the edge would leave. The rise and fall of a driver
differ by only about 18 % (on line 78.8 ps rising and 66.8 ps falling on the
reset driver), so the comparison cannot tell a swapped edge apart. The
polarity of the bench is checked instead by the sign of the drive currents and
by a one-stage driver in the tests, whose wrong polarity would move the delay
by a whole phase.


8  Reproduction
---------------

The figures come from the following commands, run from the project root with
``PDK_ROOT`` set. The areas, the DRC, LVS and extraction results and the
extracted netlists come from signoff, and everything else from the last
command, which also writes build/driver/driver_edge.json. Each ngspice run has
its own folder under build/driver/runs with a copy of the kit's .spiceinit
and runs on one thread.

::

    make cells rings
    signoff run signoff/sampler.toml --only drc,lvs,pex
    build/venv/bin/python -m havsampler.measure.driver_edge --sweep --single \
        --extracted build/signoff/sampler/netlists

``make drivers`` runs the subcircuit edges alone, and ``make figures`` adds
the extracted drivers. Both exit with an error when an off-to-on edge passes
100 ps, when a hand comparison leaves its band, or when a run gives no value.
The command with ``--sweep`` also prints a note when a load's smallest swept
width within 80 ps differs from the width its cell uses, which follows a
change of the switch sizes. The testbench is benches/driver_edge.cir, and the
runner fills in its fields.
