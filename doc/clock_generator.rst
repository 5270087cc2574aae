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

Two cross-coupled NOR gates (sg13g2_nor2_2), each followed by a buffer, make
two non-overlapping clocks from clk. make is high in the high half of clk and
hold in the low half. At a rising edge of clk hold falls first and make rises
after a delay, and at a falling edge make falls first and hold rises after a
delay. Every phase that ends at an edge is opened by the clock that falls,
and every phase that begins is closed by the clock that rises, so these two
delays set the break-before-make gaps at every edge. Each NOR waits for a
lightly loaded copy of the other clock. The copy of make is one buffer, and
the copy of hold is a buffer and two inverters, because the integration
phases open more slowly than the resets at a rising edge.

The slot counter is held twice. Latches open during hold carry the next slot
(next0, next1) and the next run state (next_run), and latches open during
make carry the current slot (slot0, slot1) and the run state (run). The next
slot is loaded in the low half, before the rising edge at which it begins,
so at that edge only make and hold move and no latch lies in the path of a
phase. The next slot is the current slot plus one while run is high and slot
0 otherwise.

rst_n is sampled by a flip-flop (next_run) on the rise of hold, after the
falling edge of clk, and passed by the run latch on the rise of make. Both
stages form the synchroniser. A release sampled at a falling edge starts
slot 0 at the next rising edge. An assertion sampled at a falling edge
leaves the low half of that slot as it is, and the reset state begins at the
next rising edge. The share of the slot has ended when rst_n is sampled, so
no share is cut short.

Each integration phase is a NAND (sg13g2_nand2_2) of its beginning and its
end. The beginning is its value in the next slot gated by make, and the end
its value in the current slot gated by hold or kept by the next value where
the phase goes on across an edge (sg13g2_a21oi_2). The shares are make gated
by a select of the next slot (sg13g2_nand2_2), and the resets are hold gated
by the current slot (sg13g2_a21oi_2). The resets are also on whenever run is
low, and a reset that is on when an assertion is taken stays on across the
rising edge, so the reset state holds int1, reset1, reset2 and reset12
closed.

strobe is clk in an odd slot, so it rises with clk ahead of the shares and
falls with clk ahead of make. An SR latch (valid) is set in slot 3 and
cleared while run is low. Until it is set, strobe needs slot 3, so the first
share2 after a release carries no strobe.

The share and reset gates give the complement of their phase (share1_b,
reset1_b and so on), and an sg13g2_inv_2 gives the phase itself. The
integration gates give the phase, and an sg13g2_inv_2 gives its complement.
Both outputs of every phase feed the project's drivers of doc/driver.rst.
The sizes of the gates and the two copies of make and hold were chosen on
the extracted layout with the testbench of section 9.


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
                               output, to the receiver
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
are set by the delay between make and hold and by the paths through the
gates and drivers, which only a transistor-level run can show (section 9).


5  Reset and release
--------------------

An assertion of rst_n is taken at the rise of hold after the first falling
edge of clk after it (about 0.2 ns after the edge at tt).
The share of that slot has ended by then, so no share is cut short and
strobe marks no partial sample. The outputs go to the reset state of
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
own, so the fingers are the device instances the block adds.

===============  =========  ===========  =======
Cell             Instances  Transistors  Fingers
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
Total            73         406          508
===============  =========  ===========  =======

The figures come from ``make clock-count``, which runs
``python -m havsampler.blocks.clock_generator`` on the netlist and the kit's
library. tests/test_phase_order.py compares this table with the command's
result and checks the count of five cells against a count by hand.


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
transistor-level runs, first on the clock generator with its drivers and
then at the switch gates of the extracted top, which are not built yet. A
netlist whose cross-coupled pair sees both inputs released in the same time
step can oscillate without end in a zero-delay simulation. Such a run never
ends and never prints a pass line. A variant of the netlist with make and
hold taken straight from clk and clk_b does not oscillate but fails the order
check at the rising edges. A variant with strobe gated by make instead of
clk, so that it falls with the shares instead of ahead of them, passes.

tests/test_phase_order.py runs the command on copies of the project. The
clean netlist passes, and the command fails for a missing kit model file, an
unset ``PDK_ROOT``, a missing iverilog, a missing pass line, a duty just
outside 45 to 55 % and the netlist patches of tests/cases/phase_order, each of
which breaks one rule (strobe after the shares, resets not waiting for the
shares, intov not waiting for the phases that end, an unsynchronised
rst_n, shares cut by rst_n, a one-stage release, strobe on the partial
output, a misspelt net and a cell the kit lacks). The two phase faults of
tests/faults, int1 exchanged with int2 and share1 exchanged with reset1, are
listed as ``[[fault]]`` entries that signoff plants in a copy of the
project, and both make the command print PHASE ORDER FAIL.

On this netlist each of the three runs of ``make phase-order`` checks 1229
half slots (966 in run) and 233 shares, of which 201 are marked by strobe,
and ends with PHASE ORDER PASS.


8  Layout
---------

The layout is drawn by ``havsampler.blocks.clock_layout`` from the netlist
and from the kit's stdcell GDS and LEF, which are read from ``$PDK_ROOT`` at
build time. The cells stand in eight rows, and every odd row is mirrored so
that neighbouring rows share a rail. Fill cells of the kit align the row
ends.

The placement is a function of the netlist alone. The cells start in the
netlist's order, cut into eight rows of balanced width. Simulated annealing
then moves them, a swap of two cells, a cell taken to any place or a cell
taken beside one it shares a net with. No row may grow past 3 % over an
even share of the cell width, and a row of the start that is longer pays
for its excess, so that it shrinks. The cost is the sum over the nets of
the length that the router draws for each net, raised to the power 1.5 so
that long nets are shortened first. Eight runs of 20000 moves each, with
the fixed seeds 1 to 8 and a temperature falling from 20 to 0.05 um, take
about 2 s, and the run of the least cost is kept. The half-perimeter
wirelength, with the ports at the ring's outer sides, falls from 1342.0 um
in the netlist's order to 896.2 um. The figures of the layout, written by ``make cells`` to
build/facts/clock_generator.json, are given in the following table.

=====================  =====================================================
Item                   Value
=====================  =====================================================
Rows                   8, each 24.00 um (50 sites) long
Cells                  73 netlist cells and 4 fill cells
Metal3 tracks          58
Metal4 risers          38
Area                   1144.3 um2, 32.94 by 34.74 um
Ring                   ptap, 1 um wide, on vss, around the whole block
=====================  =====================================================

Every pin takes a Via1 on its own Metal1 and a Metal2 vertical to a Metal3
trunk of its net in its own row, with a Via2 between. The vertical stays
inside its own row, clear of the row's edges, so that pins of different
rows may share a column, and keeps the Metal2 pitch from every other
vertical of its row. Where no pin of another row shares its column, the
vertical may run on to a track beyond its row. A net with pins in several rows has one trunk in each of them, joined
by a Metal4 riser with a Via3 on each trunk, at the column where the trunks
need the least extension. The trunks take their tracks from the left edge
first, and then in two passes, longest first, each moves to the free track
where its verticals and its runs beside the trunks of the neighbouring
tracks add up least. A long trunk so keeps a free track on either side
where the row leaves room, and runs at more than the least Metal3 space.
The two input pins of the or2 cell share a column, one going down and the
other up. The A pin of the nand4 cell, too small for a via, takes a Metal1
pad. The layers are given in the following table.

=========  ================================================================
Layer      Use
=========  ================================================================
Metal1     cell pins and rails, vss rails out to the ring, vddd rail end
Metal2     one vertical for each of the 185 pins, vddd strap at the left
Metal3     horizontal trunks on 58 tracks, one for each net and row
Metal4     38 vertical risers, each joining the trunks of one net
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

    signoff run signoff/sampler.toml --only drc,lvs,pex

Its result for the clock generator is given in the following table. The
extracted netlist, build/signoff/sampler/netlists/clock_generator.spice,
holds 508 devices for the 406 transistors, because the extraction writes
every finger as a device of its own.

=====  ======  ===============================================================
Check  Result  Note
=====  ======  ===============================================================
drc    pass    no violation of the kit's KLayout deck, its extra rules
               included
lvs    pass    406 devices and 24 ports match
pex    pass    311.7 fF of wiring capacitance, no resistance extracted
=====  ======  ===============================================================

``make clock-wiring`` runs ``python -m havsampler.measure.net_capacitance``
on the extracted netlist. It sums for each net of the netlist the C
elements that touch it, both terminals of a C element counting for their
nets, and lists the nets from the largest. It fails on a missing file, a C
line it cannot read and a net of the netlist that no C element touches. The
fifteen largest nets are given in the following table. An earlier netlist of 63 cells
placed in two rows in the netlist's order (121.74 by 17.99 um) gave 816 fF
in all, with most signal nets between 40 and 52 fF, and its integration
phases opened after the next ones had closed at tt.

==========  ============
Net         Wiring (fF)
==========  ============
next_run    19.97
hold        16.75
make        15.44
run         15.33
slot0       12.47
next0       12.08
slot1       8.32
next1       8.05
odd3_b      7.31
share1_b    7.15
reset12_b   7.07
int1_now    6.81
int2        6.41
held12      6.22
tie         5.74
All C       311.74
==========  ============

tests/test_clock_layout.py builds the layout of the netlist, of a four-cell
netlist in one row and in three rows, and checks that every pin lies on
its net's wiring and on no other net, that every port is labelled at its
edge, that the ring is whole and that the Metal2, Metal3 and Metal4 wires
keep their width, space and least area. It checks that two placements of
the netlist are the same, and that the half-perimeter wirelength of the
placement, counted from the kit's pin labels, is less than three quarters
of that of the netlist's order. It also checks that the annealing keeps
every row within its limit, the routed length of a net on three rows, and
the refusals of a cell or a pin that the kit lacks, a net of one pin that
is no port, a port that reaches no pin, a garbled or missing netlist, a kit
other than ihp-sg13g2 and the limits of the parameters.
tests/test_net_capacitance.py checks the sums and the refusals of the
measure.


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
0.9 V or PMOS gate above 0.3 V). The command prints gap_min_ps, gap_max_ps
and strobe_margin_ps, and signoff holds them with the rows clock_gap_min
(above 0 ps), clock_gap_max (at most 100 ps) and clock_strobe_margin (above
0 ps) at tt, ss and ff on the extracted cells.

The 10 ps print step was compared with a 2 ps one on the schematic cells at
the three corners. The figures differed by at most 0.2 ps for the gaps and
0.7 ps for the strobe margin, and the run took 25 s instead of 90 s at tt.

The gaps on signoff's extraction of every cell of the testbench are given in
the following table, in ps, as the least value of each pair over the two
frames. They come from ``signoff run signoff/sampler.toml`` (bench clock) and
are repeated by ``make clock-gaps``, which runs the same testbench on the same
netlists.

====  ========  =========  ======  ======  ======
Edge  Opens     Closes     tt      ss      ff
====  ========  =========  ======  ======  ======
rise  int1      int2       59.8    73.1    41.4
rise  int2      int1       47.1    56.9    31.5
rise  intov     share1     84.5    99.3    64.2
rise  intov     share12    73.0    84.3    54.9
rise  intov     share2     74.7    86.7    56.2
rise  reset1    int1       64.1    78.7    44.5
rise  reset12   intov      19.1    21.9    9.2
rise  reset2    int2       80.5    99.2    56.5
fall  share1    reset1     23.6    22.1    14.4
fall  share1    reset12    50.1    56.1    36.4
fall  share12   reset1     38.7    41.5    25.9
fall  share12   reset12    60.3    69.1    43.9
fall  share12   reset2     39.1    42.0    26.2
fall  share2    reset12    57.3    65.0    41.7
fall  share2    reset2     36.1    38.0    23.9
====  ========  =========  ======  ======  ======

The figures of the rows are given in the following table. No pair conducts
together at any corner. The largest gap is at ss, 125 °C, where intov opens
99.3 ps before share1 closes and reset2 99.2 ps before int2 closes, so
clock_gap_max is met with 0.7 ps to spare.

===========================  ======  ======  ======  =========
Figure                       tt      ss      ff      Limit
===========================  ======  ======  ======  =========
clock.gap_min_ps             19.07   21.92   9.21    above 0
clock.gap_max_ps             84.49   99.28   64.23   at most 100
clock.strobe_margin_ps       264.61  335.45  212.10  above 0
===========================  ======  ======  ======  =========

The gaps move with the wiring of the layout. On the same netlist, a placement
that left 40 to 52 fF on most nets gave overlaps of int1 and int2 and a
largest gap of 255 ps at ss, and small changes of the gates move the
placement and the gaps by 20 to 40 ps. The loads move them as well. The
same run on the earlier switch cells (gates contacted at one end, reset pairs
in three fingers) gave a largest gap of 109.35 ps at ss. Contacting the
gates at both ends adds wiring to every gate line, so a switch leaves
conduction later as it opens, and the gaps at a rising edge of clk shrink by
about 10 ps at most. The gaps at the switch gates of the extracted top, with
its phase lines, are not measured yet.


10  Reset protocol at transistor level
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

rst_n is sampled at the rise of hold, about 0.2 ns after the fall of clk at
tt, so a release up to 0.125 ns after a fall is still taken at it. The plan
of each run takes that sampling point, and a run whose slot 0 begins
elsewhere fails. The first window of Cs1 begins as S7 opens, because S1 is
already closed in the reset state, so it may be longer than a settled one by
about the gap from S7 to S1. The results are given in the following table.

=======  =======  ======  ===============  ===============  ======  ======  ======
Offset   Release  Slot 0  intov first /    Cs1 first /      Shares  Marked  Margin
(ps)     (ns)     (ns)    settled (ps)     settled (ps)                     (ps)
=======  =======  ======  ===============  ===============  ======  ======  ======
125      4.625    7.101   1924 / 1928      4016 / 3943      8       3       265
375      4.875    7.101   1924 / 1928      4016 / 3943      8       3       265
625      5.125    7.101   1924 / 1928      4016 / 3943      8       3       265
875      5.375    7.101   1924 / 1928      4016 / 3943      8       3       265
1125     5.625    7.101   1924 / 1928      4016 / 3943      8       3       265
1375     5.875    9.101   1924 / 1926      4016 / 3943      8       3       265
1625     6.125    9.101   1924 / 1926      4016 / 3943      8       3       265
1875     6.375    9.101   1924 / 1926      4016 / 3943      8       3       265
=======  =======  ======  ===============  ===============  ======  ======  ======

Every run passes. The first window of slot 0 lasts a whole slot within 4 ps
of the settled one, no share is cut short by an assertion at any of the
eight offsets, strobe marks only whole shares (the first being share1) and
the outputs end in the reset state. The first output is not simulated,
because the gm-stage and the capacitors are not in this testbench, so the
rule that it lies within 3 % of its settled value is not checked yet.
tests/test_clock_protocol.py checks the command on drawn waveforms, with
cases just inside and just past each 100 ps limit.


11  Simulation cost
-------------------

The clock generator holds 508 of the 970 extracted device instances of the
stand-in of ``make cost``, against its share of 220. The stand-in, its rate
and the projection of the run inventory are given in doc/simulation_cost.rst.
