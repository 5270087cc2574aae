.. ----------------------------------------------------------------------------
.. clock_generator.rst    switch phases from clk and rst_n
.. ----------------------------------------------------------------------------

===============
Clock generator
===============

The clock generator turns the 500 MHz clk and the rst_n input into the
phases of the sampler's ten switches and into strobe, each with its
complement. One period of clk is one 2 ns slot, slot k begins at a rising
edge, and four slots make an 8 ns frame. The shares take the high half of
clk and the resets the low half, so no delay line sets their length. The
circuit is a structural netlist of sg13g2_stdcell cells
(rtl/clock_generator.v) at logic level. The switch gates are driven by the
project's own drivers, which are not part of this netlist.


1  Design
---------

The phases change only at the edges of clk. At a rising edge the switches
that end open first and those that begin close after them, and at a falling
edge the shares and strobe open first and the resets close after them. The
order at the switch gates comes from the delays of the kit gates and of the
drivers, and each class of switch takes its timing from its own tap of the
clock chain, listed in the following table.

==============  ===============================  ==============================
Tap             Drives                           Edges
==============  ===============================  ==============================
clk_late        opening of int1, int2, intov;    clk through two inverters
                latches of the next slot
make_early      closing and opening of the       rises one inverter after
                shares                           clk_late, falls with clk_b
make            closing of int1, int2, intov     rises one inverter after
                                                 make_early, falls with clk_b
hold            closing and opening of the       falls after clk_slow, rises
                resets                           after clk_late has fallen
==============  ===============================  ==============================

make_early and make are NOR gates of clk_b, so both fall as clk falls, ahead
of anything that changes in the low half, and rise late after a rising
edge. hold is a NOR gate of clk_late and clk_slow, so it falls with the
first of the two to rise and rises once both have fallen. clk_slow is a NOR
gate with both inputs tied to clk_b, a copy of clk that rises through two
PMOS in series and falls through two NMOS in parallel. In a run of the
clock bench at ss with these nets saved, clk_slow rose 60 ps ahead of
clk_late and fell 130 ps ahead of it, so hold falls with clk_slow at a
rising edge, later than an inverter of clk_b would let it, and rises with
clk_late at a falling edge. The shares begin ahead of the integration phases
because the share driver closes its switch about 90 ps later than the
integrate driver (doc/driver.rst, section 5).

The integration phases are latches of two AOI gates each, and their two
outputs are the phase and its complement. A phase is set while make is high
and its next value is high, and cleared as clk_late rises while its next
value is low, so the true and complement outputs move in turn: the
complement falls first as a switch closes, and the phase falls first as it
opens. Each phase output drives its driver, its partner gate and two logic
inputs, so the three phases carry equal loads.

The next slot is held in two latches of two OAI gates each (next_even,
next_int2), open while clk_late is low. They are loaded in the low half from
the current slot, which the integration phases themselves hold, and they
close as clk_late rises, before any phase has changed. next_even is the
complement of intov for the next slot, and next_int2 is int2 for the next
slot, the exclusive NOR of int2 and intov while running.

rst_n is sampled by a latch of two AOI gates that is open while clk is high
and closes as clk falls. A latch of two OAI gates that is open while
clk_late is low passes the sample on (next_run), and a third latch, open
while clk is high, keeps the run state of the current slot (run). A release
sampled at a falling edge starts slot 0 at the next rising edge, and an
assertion leaves the low half of that slot as it is, so no share is cut
short. The next slot is slot 0 whenever next_run or run is low.

The shares are NAND3 gates of make_early, share_select (next_run with the
next slot odd) and the slot, each followed by an inverter. The resets are
OAI gates of hold or next_run_b with the slot held by the current phases,
each followed by an inverter, so a reset that is on when an assertion is
taken stays on across the rising edge, and the others close as the
integration phases open. In the reset state int1, reset1, reset2 and reset12
are closed.

strobe is clk gated by share_select and valid, so it rises with clk ahead of
the shares and falls with clk ahead of make_early. valid is a latch of two
NAND gates that int1 sets as it opens in slot 2 and next_run clears, so the
first share2 after a release carries no strobe.

Every kit gate that feeds a driver sees the same load, because every driver
has the same first stage (doc/driver.rst, section 2). The netlist holds
four cells of two fingers: clk_late, make_early, make and clk_slow, whose
loads and edges set the gaps. Section 9 gives the attempts that led to these
choices.


2  Ports
--------

The ports are listed in the following table. The cells sit on vddd and vss,
which the Verilog netlist leaves implicit. Each output has a complement of
the same name with the suffix _b.

==================  =========  ==============================================
Port                Direction  Function
==================  =========  ==============================================
clk                 input      500 MHz, one slot a period, duty 45 to 55 %
rst_n               input      active low, sampled at the falling edge of clk
int1, int1_b        output     S1, gm output to Cs1
int2, int2_b        output     S2, gm output to Cs2
intov, intov_b      output     S3, gm output to Cov
share1, share1_b    output     S4, Cs1 to readout
share2, share2_b    output     S5, Cs2 to readout
share12, share12_b  output     S6, Cov to readout (share1 or share2)
reset1, reset1_b    output     S7, Cs1 to vcm
reset2, reset2_b    output     S8, Cs2 to vcm
reset12, reset12_b  output     S9 and S10, Cov and readout to vcm
strobe, strobe_b    output     high during each share that holds a whole
                               output, to the receiver; at ss and 45 % duty
                               it falls before the share switches are fully
                               on
==================  =========  ==============================================

clk must run for rst_n to act.


3  Phases
---------

The phases in each half slot while running and in the reset state are given
in the following table (1 is high, which closes a switch). The complements
are the inverse in every column.

=======  ====  ===  ====  ===  ====  ===  ====  ===  =====
Phase    Slot 0     Slot 1     Slot 2     Slot 3     Reset
-------  ---------  ---------  ---------  ---------  -----
\        high  low  high  low  high  low  high  low
=======  ====  ===  ====  ===  ====  ===  ====  ===  =====
int1     1     1    1     1    0     0    0     0    1
int2     0     0    0     0    1     1    1     1    0
intov    1     1    0     0    1     1    0     0    0
share1   0     0    0     0    0     0    1     0    0
share2   0     0    1     0    0     0    0     0    0
share12  0     0    1     0    0     0    1     0    0
reset1   0     0    0     0    0     0    0     1    1
reset2   0     0    0     1    0     0    0     0    1
reset12  0     0    0     1    0     0    0     1    1
strobe   0     0    1     0    0     0    1     0    0
=======  ====  ===  ====  ===  ====  ===  ====  ===  =====

strobe stays low during the first share2 after a release, because Cs2 was
held in reset and its output holds a partial window. In the reset state int1
and reset1 are closed together, so the gm-stage output is tied to vcm through
S1 and S7 and cannot rail.


4  Order at each edge
---------------------

Every change is break-before-make. The changes at each edge of clk are given
in the following table. The phases in the second column fall first, and
those in the third rise after them.

==================  ===============================  ========================
Edge                Fall first                       Rise after
==================  ===============================  ========================
rise, slot 0 to 1   intov                            share2, share12
fall in slot 1      strobe, then share2 and share12  reset2, reset12
rise, slot 1 to 2   reset2, reset12, int1            int2, intov
rise, slot 2 to 3   intov                            share1, share12
fall in slot 3      strobe, then share1 and share12  reset1, reset12
rise, slot 3 to 0   reset1, reset12, int2            int1, intov
==================  ===============================  ========================

The falling edges in slots 0 and 2 change nothing. strobe rises with clk at
the start of slots 1 and 3. At that time no reset is closed and the readout
node is joined to no capacitor until share12 closes, so its rise is held only
against the resets. The gaps between the opening and the closing switches
are set by the taps of section 1 and by the paths through the gates and
drivers, which only a transistor-level run can show (section 9).


5  Reset and release
--------------------

An assertion of rst_n is taken at the first falling edge of clk after it,
where the sampling latch closes. The share of that slot ends at the same
edge and nothing acts on the sample before the next rising edge, so no share
is cut short and strobe marks no partial sample. The outputs go to the reset state of
section 3 at the next rising edge, so that slot runs to its end. At that
edge every phase that ends opens before any phase of the reset state closes.

A release is taken in the same way, and slot 0 begins at the next rising
edge. The first slot is therefore always a whole
period, and the delay from the release to the start of slot 0 lies between
the low half of clk and one period plus the low half. The first share2
carries no strobe, and every later share does.

After power-up, rst_n must be low over at least two falling edges of clk,
which set every latch of the clock generator. A low pulse of rst_n that
covers no falling edge is not seen.


6  Cells and transistors
------------------------

The netlist's cells are listed in the following table, with the transistors
of each cell's schematic in the kit's stdcell SPICE library and their gate
fingers. The extraction of a layout writes every finger as a device of its
own, so the fingers are the device instances the block adds, and the
extracted clock generator holds 240.

===============  =========  ===========  =======
Cell             Instances  Transistors  Fingers
===============  =========  ===========  =======
sg13g2_a21oi_1   12         72           72
sg13g2_inv_1     15         30           30
sg13g2_inv_2     1          2            4
sg13g2_nand2_1   4          16           16
sg13g2_nand3_1   4          24           24
sg13g2_nor2_1    4          16           16
sg13g2_nor2_2    3          12           24
sg13g2_o21ai_1   9          54           54
Total            52         226          240
===============  =========  ===========  =======

The netlist it replaces is given in the following table. It held the slot in
four kit latches and sampled rst_n with a kit flip-flop, and its output gates
were of two fingers.

===============  =========  ===========  =======
Earlier cell     Instances  Transistors  Fingers
===============  =========  ===========  =======
sg13g2_a21oi_2   6          36           72
sg13g2_and2_1    4          24           24
sg13g2_and3_1    2          16           16
sg13g2_buf_1     2          8            8
sg13g2_buf_2     2          8            12
sg13g2_dfrbpq_1  1          32           32
sg13g2_dlhq_1    5          90           90
sg13g2_inv_1     10         20           20
sg13g2_inv_2     9          18           36
sg13g2_nand2_1   7          28           28
sg13g2_nand2_2   9          36           72
sg13g2_nand4_1   1          8            8
sg13g2_nor2_1    3          12           12
sg13g2_nor2_2    2          8            16
sg13g2_nor2b_1   7          42           42
sg13g2_or2_1     1          6            6
sg13g2_tiehi     1          4            4
sg13g2_xnor2_1   1          10           10
All              73         406          508
===============  =========  ===========  =======

The share of the clock generator in the instance budget is 220
(architecture, section 9), and the netlist misses it by 20. Its 226
transistors hold the logic in cells of one finger, and four cells of two
fingers add 14 fingers: clk_late, make_early, make and clk_slow, whose loads
and rises set the gaps. With make as a NOR gate of one finger, attempts 1
to 4 of section 9 (220 to 224 fingers) left gap_max at ss between 165 and
199 ps, or gave no figures at ss. Of the transistors, the NOR gate of
clk_slow takes 2 more than an inverter, for its slower rise. The figures
come from ``make clock-count``, which runs ``python -m
havsampler.blocks.clock_generator`` on the netlist and the kit's library. tests/test_phase_order.py compares the first table with the
command's result and checks the count of five cells against a count by
hand.


7  Phase-order test
-------------------

The netlist is simulated in Icarus Verilog with the kit's cell models, read
from ``$PDK_ROOT`` at run time, by the testbench rtl/clock_generator_tb.v.
It is run by the following command, from the project root.

::

    make phase-order

The command compiles the testbench into build/rtl and runs it three times,
with high halves of 1000, 900 and 1100 ps (50, 45 and 55 % duty). It fails
when iverilog or vvp is missing, a kit model file is missing, the
compilation fails (a cell the kit's models lack, for example), a compiler
warning names a file under rtl, a run exits with a non-zero status or a
run's last line is not PHASE ORDER PASS. The testbench prints a line
starting with PHASE ORDER FAIL for every failure, with the time, the check
and the signals, and ends with $fatal, which gives vvp an exit status of 1.
It stops after 20 failures, and it refuses a high half outside 900 to
1100 ps.

Zero delays in the kit's models let a cross-coupled pair whose two inputs
are released in the same time step change without end, and time then never
advances. The run is therefore bounded by two counts. The testbench counts
the changes of the 20 outputs in each time step and fails past 400
(oscillation), and it counts the changes of every net of the netlist and
fails past 1000 (no progress). The nets are read from the pin connections of
rtl/clock_generator.v by the command, which writes build/rtl/watch.vh and
fails when it finds none. The most changes of all nets in one time step of
a clean run is 37. Because $fatal ends a run only at the end of its time
step, a failing count first forces every net of the netlist low, which stops
the loop, and vvp then exits with status 1.

The testbench holds its own model of the schedule of section 3, stepped at
each clk edge from rst_n as sampled at the falling edges. Its stimulus holds
rst_n low after power-up, releases it, runs 66 frames and then asserts rst_n
32 times, at eight offsets over one clk period in each of the four slots.
Each assertion is followed by a release at one of the eight offsets and by
zero to two whole frames of running. The offsets are (2k + 1) × 125 ps after
a rising edge, so rst_n never changes at a clk edge. The checks are given in
the following table.

===========================  ================================================
Check                        Fails when
===========================  ================================================
phase table                  an output or its complement differs from the
                             model in the middle of any half slot, from the
                             second falling edge after power-up
order at a rising edge       a switch phase opens after another has closed in
                             the same time step
order at a falling edge      strobe falls after any other phase has changed,
                             a share opens while strobe is high, or a share
                             opens after a reset has closed
change between clk edges     an output changes at any time other than a clk
                             edge
glitch                       an output changes twice in one time step
share length                 a share or strobe rises at a falling edge, or
                             does not last exactly the high half it began in
strobe                       strobe falls without a whole share12 under it
forbidden pair               any pair of the next table is high together,
                             at the rise of any phase or in the middle of
                             any half slot
coverage                     the run did not make 33 releases, 32
                             assertions, 512 half slots in run, a share, a
                             marked share and a withheld strobe
===========================  ================================================

The forbidden pairs are listed in the following table.

=====================================  ====================================
Pair                                   Note
=====================================  ====================================
int1 and int2                          gm output joins Cs1 and Cs2
int1 and share1, int2 and share2       integration joins the readout
intov and share12, share1 or share2    integration joins the readout
share1 and share2                      both outputs on the readout
a share or strobe with a reset         share1, share2, share12 or strobe
                                       with reset1, reset2 or reset12
intov and reset12, int2 and reset2     gm output joins vcm
int1 and reset1                        allowed in the reset state only
=====================================  ====================================

int1 and reset2 are closed together in the low half of slot 1 by design,
so this pair is not forbidden.

Zero delays in the kit's models make the order within one time step the
causal order in which the simulator evaluates the gates, which the testbench
records with a change counter. The test therefore covers order only. It does
not cover the gaps between phases, the skew between a phase and its
complement, the margin of strobe against the shares and resets, or the
behaviour of rst_n changing at a clk edge. These are left to the
transistor-level runs of sections 9 to 11.

tests/test_phase_order.py runs the command on copies of the project. The
clean netlist passes, and the command fails for a missing kit model file, an
unset ``PDK_ROOT``, a missing iverilog, a missing pass line, a netlist with
no net to watch, a duty just outside 45 to 55 % and the netlist patches of
tests/cases/phase_order. Each patch breaks one rule and is listed with the
message it must give: strobe after the shares, resets taken straight from
clk, intov closing before the phases that end have opened, an
unsynchronised rst_n, shares cut by rst_n, a one-stage release, strobe on
the partial output, a misspelt net and a cell the kit lacks. Two more
patches make a latch oscillate in zero time, the latch of int1 (caught by
the output count) and the latch of valid, whose loop no output sees while
clk is low (caught by the count of all nets). With both counts raised out of
reach, neither run had ended after 60 s. The two phase faults of tests/faults, int1 exchanged with int2 and
share1 exchanged with reset1, are listed as ``[[fault]]`` entries that
signoff plants in a copy of the project, and they make the command print
the following lines.

::

    PHASE ORDER FAIL: t=5500 ps, phase table: int1 is 0, expected 1 (reset, slot 3, low half)
    PHASE ORDER FAIL: t=5500 ps, phase table: share1 is 1, expected 0 (reset, slot 3, low half)

On this netlist each of the three runs of ``make phase-order`` checks 1229
half slots (966 in run) and 233 shares, of which 201 are marked by strobe,
and ends with PHASE ORDER PASS.


8  Layout
---------

The layout is drawn by ``havsampler.blocks.clock_layout`` from the netlist
and from the kit's stdcell GDS and LEF, which are read from ``$PDK_ROOT`` at
build time. The cells stand in 15 rows, and every odd row is mirrored so
that neighbouring rows share a rail. Fill cells of the kit align the row
ends.

Twelve rows are pinned. Each holds a fixed group of cells alone, in a fixed
order, and ends at the right edge, where the outputs leave the block. The
pinned rows are listed in the following table (src/havsampler/cells.py). An
edit of a gate in the other rows moves no pinned cell, and the wiring of an
output gate, a clock tap or a load of an integration phase changes only
through the routing of the nets it shares with the other rows.

===  ====================================================================
Row  Cells from left to right
===  ====================================================================
0    u_reset12_b, u_reset12
1    u_held1, u_reset1_b, u_reset1
2    u_held2, u_reset2_b, u_reset2
3    u_clk_b, u_clk_late, u_clk_late_b, u_clk_slow, u_hold
4    u_odd, u_intov_copy, u_intov_b, u_intov
5    u_valid_b, u_valid, u_int1_b, u_int1
6    u_int2_next_off, u_int2_b, u_int2
7    u_make_early, u_make_early_b, u_make
11   u_share12_b, u_share12
12   u_share1_b, u_share1
13   u_share2_b, u_share2
14   u_strobe_b, u_strobe
===  ====================================================================

The other 15 cells, the latches of rst_n, of the run state and of the next
slot, start in the netlist's order, cut into rows 8 to 10 at balanced width.
Simulated annealing then moves them, a swap of two cells, a cell taken to
any place or a cell taken beside one it shares a net with, while the pinned
cells stay where they are. No row may grow past the longest pinned row or
3 % over an even share of the free cells' width, whichever is longer,
rounded up to a whole site. The cost is the sum over the nets of the length
that the router draws for each net, raised to the power 1.5 so that long
nets are shortened first. Eight runs of 20000 moves each, with the fixed
seeds 1 to 8 and a temperature falling from 20 to 0.05 um, are made, and
the run of the least cost is kept. The half-perimeter wirelength, with the
ports at the ring's outer sides, falls from 743.2 um in the netlist's order
to 730.9 um. The figures of the layout, written by ``make cells`` to
build/facts/clock_generator.json, are given in the following table.

=====================  =====================================================
Item                   Value
=====================  =====================================================
Rows                   15, each 12.48 um (26 sites) long
Cells                  52 netlist cells and 34 fill cells
Metal3 tracks          79
Metal4 risers          29
Spread fill sites      0
Area                   1137.8 um2, 18.54 by 61.37 um
Ring                   ptap, 1 um wide, on vss, around the whole block
=====================  =====================================================

Every pin takes a Via1 on its own Metal1 and a Metal2 vertical to a Metal3
trunk of its net in its own row, with a Via2 between. The vertical stays
inside its own row, clear of the row's edges, so that pins of different
rows may share a column, and keeps the Metal2 pitch from every other
vertical of its row. Where no pin of another row shares its column, the
vertical may run on to a track beyond its row. A net with pins in several
rows has one trunk in each of them, joined by a Metal4 riser with a Via3 on
each trunk, at the column where the trunks need the least extension. The
trunks take their tracks from the left edge first, and then in two passes,
longest first, each moves to the free track where its verticals and its
runs beside the trunks of the neighbouring tracks add up least. A long trunk
so keeps a free track on either side where the row leaves room, and runs at
more than the least Metal3 space. Where a pin finds no column, a fill site
is put into its row to part the cells, up to 200 sites. The layers are given
in the following table.

=========  ================================================================
Layer      Use
=========  ================================================================
Metal1     cell pins and rails, vss rails out to the ring, vddd rail end
Metal2     one vertical for each of the 165 pins, vddd strap at the left
Metal3     horizontal trunks on 79 tracks, one for each net and row
Metal4     29 vertical risers, each joining the trunks of one net
=========  ================================================================

The ports are given in the following table. Each leaves the block on its
Metal3 track, with a pin shape and a label over the ring at the edge.

==============================  ========  ==================================
Port                            Layer     Side
==============================  ========  ==================================
clk, rst_n                      Metal3    left edge
the 20 outputs of section 2     Metal3    right edge
vddd, vss                       Metal1    left end of the rows
==============================  ========  ==================================

The layout and the facts of the ring check are built by ``make cells``, and
the ring is checked by ``make rings``, which prints RINGS PASS. The sign-off
runs the following command, from the project root.

::

    signoff run signoff/sampler.toml

Its result for the clock generator is given in the following table. The
extracted netlist, build/signoff/sampler/netlists/clock_generator.spice,
holds 240 devices for the 226 transistors, because the extraction writes
every finger as a device of its own.

=====  ======  ===============================================================
Check  Result  Note
=====  ======  ===============================================================
drc    pass    no violation of the kit's KLayout deck, its extra rules
               included
lvs    pass    226 devices and 24 ports match
pex    pass    221.7 fF of wiring capacitance in 1232 C elements, no
               resistance extracted
=====  ======  ===============================================================

``make clock-wiring`` runs ``python -m havsampler.measure.net_capacitance``
on the extracted netlist. It sums for each net of the netlist the C
elements that touch it, both terminals of a C element counting for their
nets, and lists the nets from the largest. It fails on a missing file, a C
line it cannot read and a net of the netlist that no C element touches. The
fifteen largest nets are given in the following table. clk_late is the
largest because it runs through the three rows of the next-slot latches and
the three pinned rows of the integration phases.

============  ============
Net           Wiring (fF)
============  ============
clk_late      20.51
next_run_b    17.06
next_int2_b   15.84
clk           12.40
next_int2     12.09
make_early    11.92
next_even     11.88
next_run      11.49
valid         11.29
odd           10.70
clk_b         9.81
int1          9.60
run           9.37
intov_copy    9.36
int2          8.55
All C         221.74
============  ============

tests/test_clock_layout.py builds the layout of the netlist, of a four-cell
netlist in one row and in three rows, and checks that every pin lies on its
net's wiring and on no other net, that every port is labelled at its edge,
that the ring is whole and that the Metal2, Metal3 and Metal4 wires keep
their width, space and least area. It checks that every pinned row holds
its cells in their order against the right edge, that an edit of an
inverter in a free row moves no pinned cell, and that two placements of the
netlist in a shuffled order without pinned rows are the same, hold every
cell and cut the half-perimeter wirelength, counted from the kit's pin
labels, to less than three quarters of that of the shuffled order. It also
checks that the annealing keeps every row within its
limit, the routed length of a net on three rows, the limit of spread fill
sites on the netlist in three rows, and the refusals of a pinned row or
cell that is out of range, given twice or not in the netlist, free cells too
few for the rows that are not pinned, a cell or a
pin that the kit lacks, a net of one pin that is no port, a port that
reaches no pin, a garbled or missing netlist, a kit other than ihp-sg13g2
and the limits of the parameters. tests/test_net_capacitance.py checks the
sums and the refusals of the measure.


9  Gaps and strobe at transistor level
--------------------------------------

The testbench benches/clock.cir holds the clock generator with the 18
drivers of doc/driver.rst and the ten switch pairs they drive (S1 to S10,
terminals at vcm), and a 20 fF load on strobe for the receiver's input. clk
runs at 500 MHz with 40 ps edges, rst_n is released at 4.25 ns, and the run
lasts 30 ns. ngspice writes every gate line at a 10 ps print step, and
``python -m havsampler.measure.clock_gaps`` reads them after the run.

A switch conducts while its NMOS gate is above 0.3 V or its PMOS gate below
0.9 V. A gap runs from the last gate of the opening switch leaving that range
to the first gate of the closing switch entering it, for every pair of
switches that must not conduct together and that change at the same clk
edge, eighteen in each frame. The window starts one frame after the release
and must hold every gap of two whole frames, so a phase that never switches
fails the run. Any time two such switches conduct together counts as a
negative gap. The strobe margin runs from the fall of strobe through half
the supply to the first share switch leaving its on level (NMOS gate below
0.9 V or PMOS gate above 0.3 V). No row times strobe against the closing of
the shares, which close late after the rising edge of clk, and at ss the
share has not settled when strobe falls. The command prints gap_min_ps,
gap_max_ps and strobe_margin_ps, and signoff holds them with the rows
clock_gap_min (above 0 ps), clock_gap_max (at most 100 ps) and
clock_strobe_margin (above 0 ps) at tt, ss and ff on the extracted cells.

The 10 ps print step was compared with a 2 ps one on the schematic cells of
an earlier netlist at the three corners. The figures differed by at most
0.2 ps for the gaps and 0.7 ps for the strobe margin, and the run took 25 s
instead of 90 s at tt.

The gaps on signoff's extraction of every cell of the testbench are given in
the following table, in ps, as the least value of each pair over the two
frames. They come from ``make clock-gaps``, which runs the testbench of the
sign-off on the same netlists at the three corners.

====  ========  =========  ======  ======  ======
Edge  Opens     Closes     tt      ss      ff
====  ========  =========  ======  ======  ======
rise  int1      int2       36.2    49.0    21.6
rise  int2      int1       38.3    51.8    23.3
rise  intov     share1     49.9    61.3    38.5
rise  intov     share2     39.3    47.6    29.6
rise  intov     share12    44.3    54.1    33.7
rise  reset1    int1       65.9    84.1    47.8
rise  reset2    int2       62.0    79.5    44.8
rise  reset12   intov      26.3    34.7    16.9
fall  share1    reset1     42.9    55.1    30.9
fall  share1    reset12    71.0    90.8    53.4
fall  share2    reset2     45.2    58.2    32.8
fall  share2    reset12    73.6    93.9    55.4
fall  share12   reset1     42.3    54.3    30.4
fall  share12   reset2     42.8    55.1    30.9
fall  share12   reset12    70.4    90.0    52.9
====  ========  =========  ======  ======  ======

The figures of the rows from ``signoff run signoff/sampler.toml`` (bench
clock) are given in the following table. No pair conducts together at any
corner. The largest gap is at ss, 125 °C, where share2 opens 93.9 ps before
reset12 closes, and the least is at ff, where reset12 opens 16.9 ps before
intov closes.

===========================  ======  ======  ======  =========
Figure                       tt      ss      ff      Limit
===========================  ======  ======  ======  =========
clock.gap_min_ps             26.26   34.66   16.92   above 0
clock.gap_max_ps             73.60   93.94   55.43   at most 100
clock.strobe_margin_ps       344.34  431.09  270.85  above 0
===========================  ======  ======  ======  =========

The gaps of each class of pair follow from the taps of section 1. At a
rising edge the opening switches are timed by clk_late and hold, and the
closing ones by make_early and make, which rise one and two NOR gates later.
At a falling edge the shares open with make_early, which falls one gate
after clk, and the resets close with hold, which rises only once both
clk_late and clk_slow have fallen. The spread within one class, about 40 ps
from reset12 against intov to reset1 against int1 at tt, comes from the
drivers and switches rather than from the netlist. reset12 drives S9 and
S10 through the double reset driver, whose edge is the slowest of the four
(doc/driver.rst, section 5), so it opens latest.

The attempts that led to this netlist are given in the following table,
each as gap_min / gap_max in ps on signoff's extraction of its own layout
(``make cells``, ``signoff run signoff/sampler.toml`` and ``make
clock-gaps``). The fingers are those of the clock generator alone.

=======  ========================================  =======  =============  =============  =============
Attempt  Change                                    Fingers  tt             ss             ff
=======  ========================================  =======  =============  =============  =============
1        latches of two gates for the slot and     220      58.0 / 141.1   65.4 / 176.6   39.8 / 103.6
         the run state, one-finger cells, the
         annealed placement of section 8
2        as 1, output gates pinned at the          220      65.2 / 141.1   no figures     45.1 / 103.8
         outputs' edge in ten rows
3        next-slot latches from a NOR of their     224      24.9 / 134.0   18.0 / 165.4   10.2 / 102.8
         own, make_early of two fingers
4        15 rows, every tap from one inverter      222      82.4 / 155.2   100.6 / 199.4  64.1 / 112.5
         chain of clk, the next slot latched on
         clk, every NOR of one finger
5        make_early and make of two fingers,       234      10.8 / 82.1    14.9 / 104.4   1.6 / 60.9
         hold from inverters of clk_b
6        integration latches set through the       234      38.2 / 94.1    51.6 / 121.4   22.3 / 69.6
         NMOS far from the output
7        hold a NOR of clk_late and clk_slow,      240      26.3 / 73.6    34.7 / 93.9    16.9 / 55.4
         clk_slow a tied NOR of two fingers
8        as 7, hold an inverter of clk_slow        238      -159.5 / 58.4  -200.4 / 76.4  -126.8 / 42.3
=======  ========================================  =======  =============  =============  =============

Attempt 7 is the netlist of this datasheet. In attempt 2 the next-slot
latch at ss settled only after the rising edge, so the slot count failed,
strobe glitched and the run gave no figures. Attempts 1 to 4 show that
make, whose rise closes the integration phases, is too slow as a NOR gate
of one finger for the widest pairs to stay within 100 ps at ss. Attempt 5,
with make_early and make of two fingers, brought gap_max at ss to 104.4 ps,
but its hold, taken from clk_b, left only 1.6 ps of gap_min at ff. In
attempt 8, hold rose as soon as clk_slow fell, ahead of the shares opening,
and every reset overlapped a share by 100 to 200 ps at a falling edge.

The gaps are measured on the clock generator with its own drivers and
switches alone. The gaps at the switch
gates of the extracted top, with its phase lines, are not measured yet.


10  Gaps at ss and −40 °C
-------------------------

The testbench was run once at ss and −40 °C at each of three duties by
``make clock-crossings``, which calls ``signoff sim signoff/sampler.toml
clock --corner ss --at temp=-40 --at high=...`` for high halves of 0.9, 1
and 1.1 ns on signoff's extraction. These runs are not part of the sign-off.
The figures are given in the following table.

===========================  ======  ======  ======  =========
Figure                       45 %    50 %    55 %    Limit
===========================  ======  ======  ======  =========
clock.gap_min_ps             58.34   58.30   58.06   above 0
clock.gap_max_ps             107.82  107.94  108.19  at most 100
clock.strobe_margin_ps       404.21  404.80  404.94  above 0
===========================  ======  ======  ======  =========

clock_gap_max is missed at every duty. The widest pair is reset1 opening
against int1 closing (108.2 ps at 55 %), then reset2 against int2
(103.3 ps), and every other pair lies within 100 ps (share2 against reset12
99.0 ps). Against ss at 125 °C, the gaps of a reset opening against an
integration phase closing grow by 24 to 29 ps, the other rising-edge gaps
by 10 to 12 ps and the falling-edge gaps by 5 to 9 ps. The closing path of
an integration phase runs through six gates after clk_late, three of them
rising through two PMOS in series, and the opening path of a reset through
three, so a slowing of every gate at −40 °C lengthens the closing path
more. The duty moves the gaps by less than 0.5 ps and the strobe margin by
less than 1 ps, because every gap is timed from one edge of clk. A later
fall of hold narrows these pairs only together with reset12 against intov,
the least gap at ff (16.9 ps), and attempt 8 shows that hold taken from
clk_slow alone closes the resets too early. At ff, 125 °C, reset12 still
conducts when intov starts to, so clock_gap_min fails there.

11  Reset protocol at transistor level
--------------------------------------

``make clock-protocol`` runs the testbench of section 9 eight times at tt on
signoff's extraction, one thread a run, with rst_n released at
(2k + 1) × 125 ps after a rising edge of clk (k = 0 to 7) and asserted at
the same offset into slot 3 of the second frame, which holds share1 and its
strobe in the high half and reset1 in the low half. The command is
``python -m havsampler.measure.clock_protocol``, and its checks are given in
the following table.

===========================  ================================================
Check                        Fails when
===========================  ================================================
slot 0                       intov does not first close in the high half
                             after the planned rising edge
first window of intov        it is more than 100 ps shorter or longer than
                             the settled one of the later frames
first window of Cs1          it is more than 100 ps shorter than a settled
                             one (from the opening of S7 to the opening of
                             S1, against S1 closing to S1 opening)
shares                       a share switch conducts more than 100 ps less
                             than the median share of the run
strobe                       strobe falls with no share under it, on a share
                             cut short, after a share starts to open, or
                             first on share2
reset state                  at the end of the run any switch but S1, S7, S8
                             and S9 conducts, or one of them does not
===========================  ================================================

rst_n is sampled as clk falls, where the sampling latch of section 1
closes, so a release in the high half of a slot is taken at its falling
edge and one in the low half at the next. The plan of each run takes that
sampling point, and a run whose slot 0 begins elsewhere fails. The first
window of Cs1 begins as S7 opens, because S1 is already closed in the reset
state, so it may be longer than a settled one by about the gap from S7 to
S1. The results of ``make clock-protocol WORKERS=3`` are given in the
following table.

=======  =======  ======  ===============  ===============  ======  ======  ======
Offset   Release  Slot 0  intov first /    Cs1 first /      Shares  Marked  Margin
(ps)     (ns)     (ns)    settled (ps)     settled (ps)                     (ps)
=======  =======  ======  ===============  ===============  ======  ======  ======
125      4.625    7.231   1965 / 1962      4106 / 3961      8       3       344
375      4.875    7.231   1965 / 1961      4106 / 3961      8       3       344
625      5.125    7.231   1965 / 1961      4106 / 3961      8       3       344
875      5.375    7.231   1965 / 1961      4106 / 3961      8       3       344
1125     5.625    9.231   1965 / 1961      4106 / 3961      8       3       344
1375     5.875    9.231   1965 / 1961      4106 / 3961      8       3       344
1625     6.125    9.231   1965 / 1961      4106 / 3961      8       3       344
1875     6.375    9.231   1965 / 1961      4106 / 3961      8       3       344
=======  =======  ======  ===============  ===============  ======  ======  ======

Every run passes. intov first closes 731 ps after the planned rising edge
of clk (6.5 or 8.5 ns), and its first window lasts a whole slot within 4 ps
of the settled one. The first window of Cs1 is 145 ps longer than a settled
one, because it begins as S7 opens, and only a shorter window fails. No share is cut short
by an assertion at any of the eight offsets, strobe marks only whole shares
(the first being share1) and the outputs end in the reset state with S1, S7,
S8 and S9 conducting. The first output is not simulated, because the
gm-stage and the capacitors are not in this testbench, so the rule that it
lies within 3 % of its settled value is not checked yet.
tests/test_clock_protocol.py checks the command on drawn waveforms, with
cases just inside and just past each 100 ps limit.


12  Reset residue at ss and −40 °C
----------------------------------

A reset switch must leave at most 2 % of the charge difference of its
capacitors (r ≤ 0.02) within the time its gates are driven by the clock
generator, which at ss, −40 °C and 55 % duty is shortest. The testbench
benches/clock_residue.cir holds the clock generator, its 18 drivers and the
ten switch pairs of section 9, with two capacitors of 1.319 pF on S7 and two
on S9, each the array group alone, without the switch terminals on it (four
units at the wcs corner, which signoff pairs with ss). The capacitors are
held at vcm ± 0.15 V until slot 2 of the second frame and then float through
the reset of slot 3. It is run by ``make clock-residue``, which calls
``python -m havsampler.measure.clock_residue`` on signoff's extraction of
every cell. The residue is the difference of the two capacitors after the
switch has opened over their difference before it closed. A switch is
counted as driven while its NMOS gate is above 1.0 V and its PMOS gate below
0.2 V. For comparison, the command replays the measured gate waves of each
switch on ideal sources that drive one switch pair alone, and fails when the
two residues differ by more than 20 %, as well as when a residue is over
0.02, a switch does not conduct exactly once in the reset of slot 3, or the
capacitors were never charged. The results are given in the following table.

=====================================  ==========  ==========
Figure                                 S7          S9
=====================================  ==========  ==========
Residue                                0.0110      0.0134
Residue of the replay                  0.0110      0.0135
Conducting (ps)                        913         916
Driven (ps)                            560         560
Difference left as drive ends          0.0187      0.0198
Common-mode shift (mV)                 −13.1       −11.7
=====================================  ==========  ==========

Both residues pass on 1.319 pF. On the drawn capacitor with its switches the
residue of S7 exceeds 0.02. The difference falls by a factor of about 50
over the driven time and by a further 1.5 to 1.7 while the gates leave the
rails and the switch opens. In the last 200 ps of the driven time, with both
gates within 5 mV of the rails, it falls with a time constant of 109 to 121
ps, against 93 ps for the on-resistance of the reset switch at vcm from the
sizing measure (70.5 Ω at ss, −40 °C) with the 1.319 pF. Earlier in the
driven time it falls more slowly, with a time constant of up to 280 ps in
its first 100 ps, while the gates still ramp towards the rails and the
capacitors lie farther from vcm. The on-resistance alone would leave 0.0024
over the 560 ps, which the command prints beside the residues. The
difference left as drive ends and the time constants were read from the
waveforms of the same run (build/clock/residue) outside the command.
tests/test_clock_residue.py checks the measure on drawn waveforms, with
residues just inside and just past 0.02 on either switch, a replay just
inside and just past 20 %, and the refusals of missing or garbled waves.


13  Simulation cost
-------------------

The clock generator holds 240 of the 694 extracted device instances of the
stand-in of ``make cost``, against its share of 220. The stand-in, its rate
and the projection of the run inventory are given in doc/simulation_cost.rst.
Before this netlist it held 508.
