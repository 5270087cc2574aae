.. ----------------------------------------------------------------------------
.. simulation_cost.rst    device instances, simulation rate and CI time
.. ----------------------------------------------------------------------------

===============
Simulation cost
===============

The binding benches simulate the extracted sampler at transistor level, and
signoff's Magic extraction writes every finger as a device of its own. The
PSP model takes most of the time, so the cost of a bench follows the number
of device instances times the number of time points. The budget of the
architecture (section 9) allows at most 500 device instances in the extracted
top, a rate of at most 500 s per simulated µs at tt, and 45 minutes for a CI
run on 2 cores. This datasheet gives the figures of the parts as built, until
the top exists.


1  Stand-in of the block
------------------------

``make cost`` (``python -m havsampler.measure.cost``) runs one 100 ns
transient of benches/standin.cir at tt on one thread. The stand-in holds the
clock generator, its 18 drivers, the ten switch pairs, the capacitor array
and the gm-stage, each taken from signoff's extraction, with a 0.5 pF
receiver load on each side of the readout node and a 10 MHz input of 80 mV
peak. The top wiring is missing, so the stand-in is a lower bound of the
extracted top's cost.

The input common mode is 0.40 V, the gm-stage's own. An earlier stand-in
drove the inputs at 0.75 V, which put the tail of the PMOS input pair in its
linear region, so the stage drew 212 µA instead of the 305 µA of its sizing
record and its rate stood for a block that was not biased. ``make cost`` now
averages the vdda current over nine whole frames after the release of rst_n
(20.5 ns to 92.5 ns) and compares it with the current of the sizing record's
stage check at tt (305.5 µA). A rate counts only within 5 % of the record,
and the command fails otherwise. On the present record the stand-in draws
312.2 µA, 2.2 % above it. On the earlier record the same deck with the
gm-stage schematic in place of its extraction drew 309.3 µA, so the
extraction does not move the operating point.


2  Device instances
-------------------

The device instances of each part are given in the following table, against
its share of the budget. They come from ``make cost`` after
``signoff run signoff/sampler.toml``.

=================  =========  ======  ==========================================
Part               Instances  Share   Cells
=================  =========  ======  ==========================================
Clock generator    508        220     73 kit cells
Switch pairs       140        100     4 × 8 reset, 3 × 32 share, 3 × 4 integrate
Drivers            92         60      18 drivers
Gm-stage           174        72      168 record fingers and 6 pair dummies
Capacitor array    48         48      24 units and 24 dummy units
Total              962        500
=================  =========  ======  ==========================================

Before the switch gates were contacted at both ends and the gm-stage devices
were merged into wider fingers, the switch pairs held 156 instances and the
extracted gm-stage 188 (992 in all). The share switch keeps eight 20 µm
fingers, because the kit's PMOS model raises the threshold of wider fingers
(doc/switch_sizing.rst), and seven mirrors of the gm-stage keep unit fingers,
because each holds a bias leg of one finger (doc/gm_stage.rst). The gm-stage
held 182 instances until its NMOS cascodes and the vbpc leg cascode were
merged as well, which the cascode of its CMFB tail reference allowed. The clock
generator is the largest part. Its kit cells have fixed fingers, so it meets
its share only with fewer and smaller cells.


3  Rate and time step
---------------------

The rate at the two print steps is given in the following table. A print
step of 50 ps also lifts ngspice's largest internal step from 10 ps to 50 ps.
The runs were made by ``make cost-steps`` on one core held by ``taskset``,
with other jobs on the other cores of the machine, on the stand-in with the
gm-stage of the earlier record (182 instances). On the present record
``make cost`` ran the 50 ps step in 82.0 s, 820 s/µs, with other jobs on the
machine.

=====================================  ========  ========  ========
Figure                                 10 ps     50 ps     Budget
=====================================  ========  ========  ========
Seconds for 100 ns                     246.5     94.0
Seconds per simulated µs               2465      940       500
vdda current over whole frames (µA)    310.0     309.9     304.5 ± 5 %
=====================================  ========  ========  ========

The 50 ps run was compared once with the 10 ps run. The 22 differential
outputs at the fall of strobe agree within 22.3 µV, on outputs of up to
32.3 mV, which is −63 dB. This is the numerical error of the time step, and
it alternates in sign from one output to the next (architecture section 5.3),
so the binding benches read their floor per path. ``make cost`` in CI runs
the 50 ps step alone.

The rate of the same stand-in with the inputs at 0.75 V was 669 s/µs at
50 ps. With the stage biased, its regulated cascodes and common-mode loop
work, and the run takes more time points and Newton iterations. Replacing
the extracted gm-stage of the earlier record by its schematic (69 instances
instead of 182) saved about a fifth of the time.


4  Run inventory and CI time
----------------------------

The runs of one signoff run, from the architecture's inventory (9.45
simulated µs in 54 runs), projected at the measured 50 ps rate, are given in
the following table. Two runs at once on 2 cores give 1.85 times the
throughput of one.

==================================================  =====  =======  ============
Runs                                                Count  µs each  CPU minutes
==================================================  =====  =======  ============
alias, 3 corners                                    3      0.17     8.0
alias, 30 mismatch samples                          30     0.17     79.9
alias750, 3 corners                                 3      0.17     8.0
passband, 3 corners                                 3      0.30     14.1
large_signal, 3 corners                             3      0.25     11.8
clock, 3 corners                                    3      0.05     2.4
faults on alias_rejection, 3 at 3 corners           9      0.17     24.0
Total                                               54              148.1
==================================================  =====  =======  ============

On 2 cores this is 80 minutes of simulation. The CI run as it stands took
19.7 minutes on a clean clone under ``taskset -c 0,1`` (two cores, with other
jobs on the other cores of the machine), with every stage but the binding
benches. Its stages are given in the following table.

==========================================================  =======
Stage                                                       Minutes
==========================================================  =======
tests (pytest over 2 workers, with the install)             3.0
phase order (Icarus)                                        0.0
layouts, netlists, ring and centroid checks                 2.3
gm-stage sizing, schematic and benches on the schematic     1.6
signoff run, whole                                          2.5
group capacitance, switch and driver figures                0.3
gm-stage benches on the extracted cell                      4.2
clock protocol and the 50 ps stand-in                       5.8
Total                                                       19.7
==========================================================  =======

The CI budget of 45 minutes leaves (45 − 19.7) × 1.85 × 60 s over 9.45 µs,
or 297 s/µs, to the binding benches. In that CI run the stand-in ran at
1034 s/µs, so the inventory would take 88 minutes on 2 cores and the whole
run about 108 minutes, against 45 and never past 60. Both the instance and
the rate budgets are missed and stand in signoff/pending. The replay of the
clock generator's outputs (architecture section 9), measured at 1.65 times
faster on an earlier stand-in, and a clock generator within its share are
the next levers. Neither closes the gap alone.
