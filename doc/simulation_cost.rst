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
and the command fails otherwise. The stand-in draws 313.2 µA, 2.5 % above
the record. On an earlier record the same deck with the gm-stage schematic
in place of its extraction drew 309.3 µA, against 309.9 µA with the
extraction, so the extraction does not move the operating point.


2  Device instances
-------------------

The device instances of each part are given in the following table, against
its share of the budget. They come from ``make cost-steps`` after
``signoff run signoff/sampler.toml``.

=================  =========  ======  ==========================================
Part               Instances  Share   Cells
=================  =========  ======  ==========================================
Clock generator    240        220     52 kit cells, 226 transistors
Switch pairs       140        100     4 × 8 reset, 3 × 32 share, 3 × 4 integrate
Drivers            92         60      18 drivers
Gm-stage           174        72      168 record fingers and 6 pair dummies
Capacitor array    48         48      24 units and 24 dummy units
Total              694        500
=================  =========  ======  ==========================================

The parts held 992 instances before this round of changes: the clock
generator 508 in 73 kit cells, the switch pairs 156 and the extracted
gm-stage 188. The switch gates are now contacted at both ends, and the reset
pair uses two 30 µm fingers. The share pair keeps eight 20 µm fingers,
because the kit's PMOS model raises the threshold of wider fingers
(doc/switch_sizing.rst). The gm-stage devices are merged into the widest
fingers that keep their mirror ratios, and seven mirrors keep unit fingers,
because each holds a bias leg of one finger (doc/gm_stage.rst). The clock
generator uses one-finger kit cells but for four two-finger cells of its
clock taps (doc/clock_generator.rst).


3  Rate and time step
---------------------

The rate at the two print steps is given in the following table. A print
step of 50 ps also lifts ngspice's largest internal step from 10 ps to 50 ps.
The runs were made by ``make cost-steps`` on one core held by ``taskset``,
with other jobs on the other cores of the machine.

=====================================  ========  ========  ========
Figure                                 10 ps     50 ps     Budget
=====================================  ========  ========  ========
Seconds for 100 ns                     123.6     44.7
Seconds per simulated µs               1236      447       500
vdda current over whole frames (µA)    313.3     313.2     305.5 ± 5 %
=====================================  ========  ========  ========

The 50 ps run was compared once with the 10 ps run. The 22 differential
outputs at the fall of strobe agree within 29.6 µV, on outputs of up to
33.2 mV, which is −61 dB. This is the numerical error of the time step, and
it alternates in sign from one output to the next (architecture section 5.3),
so the binding benches read their floor per path. ``make cost`` in CI runs
the 50 ps step alone.

The stand-in of 970 instances with the 508-device clock generator ran at
940 s/µs at 50 ps and 2465 s/µs at 10 ps in the same conditions. The
instances fell by 28 % and the rate by 52 %, because the clock generator's
kit cells switch at every clock edge and its extraction also went from 2063
to 1232 coupling capacitors.
The rate of the first stand-in, with the inputs at 0.75 V and the gm-stage
schematic, was 669 s/µs at 50 ps. With the stage biased its regulated
cascodes and common-mode loop work, and the run takes more time points and
Newton iterations.


4  Run inventory and CI time
----------------------------

The runs of one signoff run, from the architecture's inventory (9.45
simulated µs in 54 runs), projected at the measured 50 ps rate, are given in
the following table. Two runs at once on 2 cores give 1.85 times the
throughput of one.

==================================================  =====  =======  ============
Runs                                                Count  µs each  CPU minutes
==================================================  =====  =======  ============
alias, 3 corners                                    3      0.17     3.8
alias, 30 mismatch samples                          30     0.17     38.0
alias750, 3 corners                                 3      0.17     3.8
passband, 3 corners                                 3      0.30     6.7
large_signal, 3 corners                             3      0.25     5.6
clock, 3 corners                                    3      0.05     1.1
faults on alias_rejection, 3 at 3 corners           9      0.17     11.4
Total                                               54              70.4
==================================================  =====  =======  ============

On 2 cores this is 38 minutes of simulation. The CI run as it stands took
15.9 minutes on a clean clone under ``taskset -c 0,1`` (two cores, with other
jobs on the other cores of the machine), with every stage but the binding
benches. Its stages are given in the following table.

==========================================================  =======
Stage                                                       Minutes
==========================================================  =======
tests (pytest over 2 workers, with the install)             3.6
phase order (Icarus)                                        0.0
sizing with its extractions, layouts, ring and centroid     2.6
gm-stage schematic and its benches                          1.7
signoff run, whole                                          1.5
group capacitance, switch and driver figures                0.2
gm-stage benches on the extracted cell                      4.0
clock protocol and the 50 ps stand-in                       2.4
Total                                                       15.9
==========================================================  =======

The CI budget of 45 minutes leaves (45 − 15.9) × 1.85 × 60 s over 9.45 µs,
or 342 s/µs, to the binding benches. In that CI run the stand-in ran at
423 s/µs, within the 500 s/µs of the rate budget but over the 342 s/µs that
CI leaves, so the inventory would take 36 minutes on 2 cores and the whole
run about 52 minutes, against 45 and never past 60. The extracted top adds
its own wiring and the bench's probes to the stand-in, so its rate will be
higher still. The replay of the clock generator's outputs (architecture
section 9), measured at 1.65 times faster on an earlier stand-in, is the
lever that the binding benches are planned to use.
