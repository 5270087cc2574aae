.. ----------------------------------------------------------------------------
.. switch_sizing.rst    transmission-gate switch pair and its sizes
.. ----------------------------------------------------------------------------

=============
Switch sizing
=============

The sampler switches its output capacitors with pairs of matched CMOS
transmission gates, one gate for the P side and one for the N side of the
differential signal. The integration switch connects the gm-stage output to
the capacitor that integrates, the share switch joins a capacitor to the
readout node, and the reset switch returns a capacitor of 1.2 pF (or the
readout node) to vcm = 0.6 V in the low half of clk. All three are drawn by
the ``transmission_gate`` generator from one parameter object, which also
writes the SPICE subcircuit.


1  Switch pair cell
-------------------

Each side is one NMOS (sg13_lv_nmos) and one PMOS (sg13_lv_pmos) in parallel
between its two terminals. The NMOS devices of both sides sit in one ptap
ring, and the PMOS devices in one n-well closed by an ntap ring above it. The
N side is the mirror image of the P side about the cell's vertical centre
line, so both sides see the same wiring, and the NMOS gates of both sides are
joined on one Metal2 line, as are the PMOS gates. Source and drain strips are
collected on Metal2 buses over the fingers, and Metal2 risers join the NMOS
and PMOS buses of each terminal. The two buses of a device face each other
across the middle of the fingers. They stand 0.21 µm apart, or 0.24 µm where
they face over more than 1 µm (Mn.e, as in the share pair), or 0.6 µm where
both are also wider than 10 µm over more than 10 µm (Mn.f).

The gates of each device are contacted at both ends of the fingers. A poly
bar, a contact row, a Metal1 strap and a Metal2 gate line sit at each end,
and two Metal3 risers over the device (one at each end of the gate lines,
with a Via2 at each landing) join the far gate line to the near one, which
is the phase line that carries the on or off pin. Metal3 crosses the Metal2
buses without touching them. The risers couple each terminal to the on and
off lines alike (2.8 to 3.2 fF on each line at a reset terminal in
signoff's extraction), so like the gate overlap their feedthrough cancels to
first order.

The ports are listed in the following table.

====  =======  ==============================================
Port  Layer    Function
====  =======  ==============================================
ap    Metal2   P side, terminal a
bp    Metal2   P side, terminal b
an    Metal2   N side, terminal a
bn    Metal2   N side, terminal b
on    Metal2   phase, NMOS gates of both sides
off   Metal2   complement phase, PMOS gates of both sides
vdd   Metal1   ntap ring and n-well
vss   Metal1   ptap ring and substrate
====  =======  ==============================================

With an even finger count, terminal a holds the two outer diffusion strips
and b the inner ones. The subcircuit names b as the drain of every device,
because the model gives the drain the inner diffusion area.

The parameters are the cell name, the NMOS and PMOS widths (total over the
fingers of one gate), the gate length, the finger count, the strapped ends
(2 by default, or 1) and the kit. The generator refuses a width or length of
zero or below, a size off the 5 nm grid, a length below 0.13 µm, fewer than
one finger, a finger narrower than 1 µm (the two buses need that much) or
wider than 40 µm, a finger wider than 20 µm with one strapped end, strapped
ends other than 1 or 2, and any kit other than ihp-sg13g2. Each refusal
names the field.

The finger limit comes from the gate poly. A 20 µm finger at 0.25 µm
contacted at one end holds 80 squares of silicided poly (7 Ω per square) and
about 80 fF of gate, so its far end lags by RC/2, about 20 ps, a fifth of the
100 ps edge of the switch drivers. A 40 µm finger contacted at both ends is
two such halves fed from their outer ends, and its middle lags by the same
20 ps.


2  Sizes
--------

The three cells are given in the following table. Areas are the bounding
boxes reported by signoff, and the last column counts the devices of one
cell in signoff's extracted netlist, which writes each finger as a device of
its own.

=====================  =====  =====  ======  =======  ======  ========  =======
Cell                   NMOS   PMOS   Length  Fingers  Finger  Area      Devices
                       (µm)   (µm)   (µm)             (µm)    (µm²)
=====================  =====  =====  ======  =======  ======  ========  =======
switch_pair_reset      60     60     0.25    2        30      901.5     8
switch_pair_share      160    160    0.25    8        20      1043.0    32
switch_pair_integrate  10     10     0.25    1        10      359.7     4
=====================  =====  =====  ======  =======  ======  ========  =======

The reset and integration switches use the fewest fingers the generator
allows. The share switch keeps 20 µm fingers, because the kit's PMOS model
loses conductance in wider fingers and the PMOS carries the current at the
top of the share range (section 5). The block holds four reset, three share
and three integration pairs, which extract as 140 devices (4 × 8, 3 × 32 and
3 × 4) against the 100 that the budget of at most 500 device instances in
the extracted sampler leaves to the switches, a listed miss.

All three cells pass DRC, LVS and parasitic extraction in
``signoff run signoff/sampler.toml``. The NMOS
and PMOS of a gate have equal widths, so their gate overlap capacitances are
equal and the feedthrough of the complementary phase edges cancels to first
order.


3  On-resistance
----------------

The on-resistance was simulated with the terminals of one side at
0.6 V ± 5 mV, R = ΔV / ΔI, on a 1.2 V supply with the phases at the rails.
The results are given in the following table, in Ω.

=====================  ========  =========  =========  =========
Cell                   tt 27 °C  ss 125 °C  ff −40 °C  ss −40 °C
=====================  ========  =========  =========  =========
switch_pair_reset      53.5      76.4       38.7       70.5
switch_pair_share      20.3      28.5       14.6       28.6
switch_pair_integrate  346.2     476.8      249.3      521.1
=====================  ========  =========  =========  =========

The slow corner at −40 °C is the worst one for the share and integration
switches, because the threshold voltages rise in the cold and both devices
have only 0.6 V of gate drive at vcm. The reset switch's 30 µm NMOS fingers
have a lower threshold than narrower ones in the kit's model, so its
resistance at vcm is highest at ss, 125 °C.


4  Reset residue
----------------

The residue is r = (v(t_end) − vcm) / (v(0) − vcm) on the capacitor of one
group, 4 units at the wcs capacitor corner (1319.3 fF), which signoff pairs
with ss. This is the array group alone. The drawn capacitor with its
switches is 1724.0 fF at ss, −40 °C (doc/gm_stage.rst, section 9), and on it
the residue under the clock generator at 55 % duty exceeds 0.02. The reset
phase is taken as 0.7 ns, the low half of clk at 55 % duty (0.9 ns) less two
break-before-make gaps of at most 100 ps. The clock generator drives it for
560 ps at ss, −40 °C and 55 % duty (doc/clock_generator.rst, section 12).
The testbench uses the switch pair's own subcircuit, starts the P side at
0.75 V and the N side at 0.45 V with the switch open, drives the phases with
50 ps edges from t = 0 and reads both capacitors at 0.7 ns. The residue must
not exceed 0.02 at ss, −40 °C, a time constant of at most 0.179 ns. To leave
margin, the sizing target is 0.01.

The residue of the widths swept at ss, −40 °C (length 0.25 µm, the fewest
fingers of at most 40 µm, NMOS and PMOS alike) is given in the following
table. The P side is the worse in every row, because its NMOS source stays at
vcm while the capacitor discharges, so its gate drive never exceeds 0.6 V.

=========  =======  ===============
Width      Fingers  Worst residue
(µm)
=========  =======  ===============
20         1        0.2375
40         1        0.0239
60         2        0.0045
80         2        0.0004
=========  =======  ===============

The smallest width within the target is 60 µm. The results of the chosen
reset switch at ss, −40 °C are given in the following table.

========================================  =======  =======
Netlist                                   P side   N side
========================================  =======  =======
Schematic subcircuit                      0.0045   0.0010
Magic extraction of the layout (C only)   0.0051   0.0011
========================================  =======  =======

The measured 70.5 Ω with the load gives exp(−0.675 ns / RC) = 0.0007, where
the time runs from the middle of the rising edge. The time constant implied
by the simulated worst residue is 1.34 times RC. The test requires this ratio
to lie between 1/1.4 and 1.4, which a resistance wrong by a factor of two
would leave. The P side is slower than RC because it starts at 0.75 V, where
the switch has more resistance than at vcm.


5  Share time constant
----------------------

During a share, Cs1 and Cov (or Cs2 and Cov) are joined through S4 and S6
(or S5 and S6) to the readout node. The sum of their charges passes to the
readout node at once, while their difference decays with (R_S4 + R_S6)·Cs/2.
Until it has decayed, a mismatch between the two switches or an early
opening of one of them moves the filter weights. The share switch is sized
so that this time constant is at most a fifth of a share taken as the high
half of clk at 45 % duty (0.9 ns) less one gap, which gives 160 ps at ss,
−40 °C with Cs at the wcs corner. The shares close late after the rising
edge while strobe falls with clk, so far less of a share lies before strobe
falls, and at ss the share does not settle in it.

The resistance of a transmission gate changes across the signal range, and a
capacitor of a share may lie anywhere within vcm ± 0.15 V. The resistance of
the chosen share switch at ss, −40 °C is given in the following table.

=====  =====  =====  =====  =====  =====  =====
0.45   0.50   0.55   0.60   0.65   0.70   0.75 V
=====  =====  =====  =====  =====  =====  =====
11.8   15.0   20.0   28.6   43.4   67.5   89.7 Ω
=====  =====  =====  =====  =====  =====  =====

The PMOS carries the current at the top of the range, where its gate drive
is still 0.75 V, but at ss, −40 °C it conducts far less than the NMOS near
vcm, so the worst point is 0.75 V. The formula is checked by a second
simulation: two capacitors of Cs, 10 mV apart around the worst level, share
through two switch pairs into the readout node with 570 fF (the 0.5 pF
receiver load and 70 fF of the node), and the difference is timed
from 80 % of its start to 80 %/e. The simulation runs 1.12 to 1.22 times slower
than the formula, because the switches' own junctions add to Cs, so sizing
holds the simulated figure to the 160 ps as well. The swept widths, in
20 µm fingers, are given in the following table.

=====  =======  ============  =========  =========
Width  Fingers  R at 0.75 V   Formula    Simulated
(µm)            (Ω)           (ps)       (ps)
=====  =======  ============  =========  =========
80     4        179.3         236.6      265.3
100    5        143.4         189.2      216.2
120    6        119.5         157.7      184.7
140    7        102.5         135.2      161.1
160    8        89.7          118.3      144.4
=====  =======  ============  =========  =========

The smallest width within 160 ps is 160 µm. On signoff's extraction of the
cell the simulated share time constant is 154.1 ps. The drawn readout node
is larger than the 70 fF of this bench, but the difference of a share hardly
loads it: with 1.34 pF in its place (the share bench of ``python -m
havsampler.measure.switch_ron`` run once with its readout constant changed)
the simulated time constant of the chosen switch moves from 144.4 ps to
145.5 ps. The gm-stage sizing keeps
the integrated swing of each capacitor within 0.12 V, where the resistance is
lower, so the end of the range is a conservative point.

The same 160 µm in fewer and wider fingers is given in the following table.
The kit's PMOS model gives wide fingers a higher threshold, and the NMOS,
which conducts better in wide fingers, is near its threshold at
0.75 V. Four 40 µm fingers therefore have twice the resistance of eight
20 µm fingers at the worst level, and the share switch keeps eight fingers.

=======  ======  ============  =========  =========
Fingers  Finger  R at 0.75 V   Formula    Simulated
         (µm)    (Ω)           (ps)       (ps)
=======  ======  ============  =========  =========
4        40      177.9         234.7      318.2
5        32      163.9         216.2      272.8
8        20      89.7          118.3      144.4
=======  ======  ============  =========  =========


6  Gate length
--------------

The NMOS carries most of the current near vcm, and its threshold falls with
length above the minimum (reverse short-channel effect). The on-resistance of
the 60 µm reset switch (two fingers) at ss, −40 °C is given in the following
table for several lengths.

======  =========
Length  R (Ω)
(µm)
======  =========
0.13    156.1
0.18    90.2
0.25    70.5
0.30    68.1
0.40    70.6
======  =========

A length of 0.25 µm was chosen. A longer gate gains less than 5 % in
resistance and adds gate area, and with it charge injection and load on the
switch drivers.


7  Integration switch
---------------------

The integration switch is one 10 µm finger on each device, with 6.2 to
7.4 times the resistance of the reset switch over the corners. It is in
series with the high output impedance of the gm-stage, so its resistance
does not change the integrated charge and costs only an I·R drop of headroom
(0.52 mV per µA at ss, −40 °C).


8  Terminal capacitance
-----------------------

With a switch open, each P-side terminal carries the capacitance in the
following table to the other nodes held at AC ground. The device figure is
simulated at tt and 27 °C with the terminals at vcm, from the models of the
schematic subcircuit (junctions and gate overlap together). The wiring figure
is the sum of the capacitors on the terminal in the Magic extraction of the
reset switch.

=================  ========  ===========  ===========
Cell               Terminal  Device (fF)  Wiring (fF)
=================  ========  ===========  ===========
switch_pair_reset  a         88.0         30.4
switch_pair_reset  b         71.2         27.7
switch_pair_share  a         183.1
switch_pair_share  b         171.9
=================  ========  ===========  ===========

The a terminal of the reset switch holds the two outer strips of each
two-finger device, so it carries more junction than b. Every capacitor
carries one switch of each kind, so each of Cs1, Cs2 and Cov gains about
270 fF from its reset and share switches, equally. The readout node carries
three share switches and one reset switch. ``make sizing`` measures both
nodes on signoff's extraction of the cells, wiring included, and the noise
budget reads them (gm-stage datasheet, section 9). With the larger terminal
of each switch on the readout node it holds 837.8 fF at tt, and the two share
switches that are closed during a share add their channels, about 0.95 pF
each, so the share gain is 0.548 at tt.


9  Reproduction
---------------

The figures in sections 3 to 8 come from the following command, which
``make figures`` runs in CI after signoff, with the sweeps of sections 4 to 6
added by ``--sweep``. Each ngspice run has its own folder under the run
folder, with a copy of the kit's .spiceinit, and the figures are also written
to the JSON file.

::

    build/venv/bin/python -m havsampler.measure.switch_ron --sweep \
        --extracted build/signoff/sampler/netlists/switch_pair_reset.spice \
        --extracted-share build/signoff/sampler/netlists/switch_pair_share.spice

The extracted netlists are the ones that signoff writes
(build/signoff/NAME/netlists, where NAME is the configuration's name). The
command exits with an error when a residue passes 0.02, when a share time
constant (formula, simulation or extraction) passes 160 ps, when a simulated
time constant disagrees with its RC estimate beyond the factor 1.4, or when a
run gives no value. The testbenches are benches/switch_ron.cir,
benches/switch_reset.cir, benches/switch_share.cir and benches/switch_cap.cir,
and the runner fills in their fields.
