.. ----------------------------------------------------------------------------
.. measurement.rst    reference model and the tone-sweep method
.. ----------------------------------------------------------------------------

==================================
Reference model and tone sweeps
==================================

The sampler's outputs are discrete samples read from the receiver load at the
fall of strobe, so its transfer is measured with transient tones and compared
with a numpy reference model. The model gives the ideal response in closed
form and follows the capacitor schedule in time for diagnosis. The method
plans coherent tones, reads each output path apart and separates the three
stopband tones of the alias figure by phase stepping in one short record. It
is proved here on a deck of ideal elements whose answer is known, before the
binding benches use it on the extracted sampler.


1  Reference model
------------------

``havsampler.model.closed_form`` gives the ideal response
cos²(πfT)·sinc(fT) with T = 2 ns, normalised to DC. Its nulls lie at 250
and 750 MHz (double) and at 500 and 1000 MHz (single). The same module gives
the slot weights of each path from the three capacitances, the complex
response of a path with any weights, and the hand calculation of each path's
DC gain, Gm·T·(w0 + w1 + w2)/(Cs + Cov + Cro + C_L), where each side carries
half the differential current.

``havsampler.model.charge_flow`` follows one side through the schedule with
ideal switches and conserved charge. It takes the parameters in the following
table, all zero or ideal by default.

============  ==========================================================
Parameter     Meaning
============  ==========================================================
cs1, cs2      sampling capacitors, unequal for a planted asymmetry
cov           overlap capacitor
cp            gm-stage output node, joined to each new integrating set
rout          output resistance per side, the leak
residue       part of its voltage that a reset leaves on a capacitor (r)
readout       readout node, reset with the capacitors
load          receiver C_L, at vcm before each share or holding its sample
============  ==========================================================

The model_agreement row compares a measured response with the ideal closed
form alone (``havsampler.measure.passband.model_error_db``), which takes no
model parameter, so a defect of the circuit can never be entered into the
reference. The charge-flow model serves diagnosis and the second simulation
of the method. The output memory of a step gets its own figure
(``memory_pct``, the shortfall of the second output after a step).

The model reproduces the hand values and the charge-flow figures of the plan,
as given in the following table (tests/test_model.py and
tests/test_passband.py).

=====================================================  ============  ==============
Case                                                   Plan          Model
=====================================================  ============  ==============
Ideal gain at 50 MHz                                   0.8897        0.8897
Ideal gain at 100 MHz                                  0.6123        0.6123
Cs1 = 0.75 Cs, 252 MHz, Cs1 and Cs2 path (dB)          −32.6         −32.58, −33.28
Cs1 = 1.05 Cs, 252 MHz, Cs1 path (dB)                  about −49     −48.57
r = 0.27, droop at 10 MHz (dB)                         0.36          0.360
r = 0.27, 80 MHz below ideal (dB)                      3.9           3.90
r = 0.27, Cp = 5 % of Cs, droop at 10 MHz (dB)         0.38          0.378
Cp = 5 % of Cs, 50 MHz below ideal (dB)                0.15          0.151
r = 0.02, Cp = 5 % of Cs, 80 MHz below ideal (dB)      0.57          0.571
r = 0.02, Cp = 5 % of Cs, second output short (%)      3.6           3.57
Held 0.3 pF load, further loss at 80 MHz (dB)          1.46          1.464
rout = 500 kΩ, 252 MHz (dB)                            about −68.5   −68.07
=====================================================  ============  ==============

With r = 0.27 the model agreement figure is 3.9 dB against the 1 dB row,
which is case 4 of the design review.


2  Output bench
---------------

``havsampler.measure.tone_bench`` writes the bench around
``sampler_sinc2_down2`` as the binding benches will drive it. clk runs at
500 MHz with 20 ps edges from 0.5 ns, and rst_n rises at 4.25 ns, so slot 0
begins at the rising edge at 6.5 ns that follows the falling edge taking the
release. The input is a B-source expression of time around an input common
mode of 0.40 V. The ports are written in the order of the following table.

=========================================  =================================
Ports                                      Driven by the bench
=========================================  =================================
vinp, vinn                                 input pieces, 0.40 V common mode
clk, rst_n                                 pulse and step, 1.2 V
vcm                                        0.60 V
ibias                                      10 µA sunk
voutp, voutn                               the receiver load below
strobe                                     50 fF
vdda, vddd, vss                            1.2 V, 1.2 V, 0 V
=========================================  =================================

Each side's C_L of 0.5 pF is joined to the output by an ideal switch while
strobe is high. A second ideal switch resets it to vcm from 0.3 ns after
strobe falls until 0.3 ns before the next rise of clk, so C_L is at vcm
when strobe rises. Each output is read 0.15 ns after the fall of strobe, and
a reading while the reset conducts is refused (finding R12). A fall of strobe
is placed in its path by its time within the frame, 3 ns (Cs2 path) or 7 ns
(Cs1 path) after the start of slot 0, within 1 ns, and any other fall
refuses the record.


3  Tone planner and DFT
-----------------------

``havsampler.measure.tones`` plans tones on a record of N readings per path,
8 ns apart. A tone is coherent when it makes a whole number of cycles over
the record (within 10⁻⁶ of a cycle). The planner takes each target in turn
and chooses the nearest coherent frequency within a given reach whose alias
bin in each path is neither DC nor half the reading rate, is not the bin of
another tone, and is kept free of the harmonics of every tone up to the
planned order. An image near 125 MHz folds onto its own tone's alias bin in
each path, so images collide only where aliases do. A plan that breaks any
of these rules is refused.

The DFT reads each path apart and gives every tone's complex amplitude with
its phase referred to the path's own readings. Every output component of a
tone counts: the alias on each path over that path's DC gain, and the half
sum and half difference of the two paths, which are the interleaved alias and
the image near 125 MHz, over the mean DC gain.


4  Alias rejection
------------------

The phase-stepped short form (``havsampler.measure.alias``) is one
continuous record from the reset state. Its timing is given in the following
table, from the start of slot 0.

=================  ===========  ============================================
Part               Time (ns)    Input
=================  ===========  ============================================
Step, high         0 to 16      +40 mV differential
Step, low          16 to 32     −40 mV differential
Segment k          32 + 16 k    248, 250 and 252 MHz, 25 mV each, tone m
                                advanced by m·2π/8 in each segment
End of record      159.3        last reading of segment 7
=================  ===========  ============================================

The record ends 165.8 ns after time zero. Each path's DC gain is its
difference between the last readings of the two levels, over 80 mV. In
each two-frame segment the last output of each path whose windows lie inside
the segment is read (8 + 7 ns and 8 + 3 ns after the segment starts), and the
8-point DFT over the segments gives tone m in bin m and its conjugate in bin
8 − m. The long record holds one coherent tone near 252 MHz (251.953 MHz for
64 readings per path) after four frames of settling.

The rejection figure is the worst component over the three tones, the two
paths and the image. A path whose DC gain lies more than 3 dB from its hand
value (section 1, at the corner's Gm and capacitances), or has the wrong
sign, gives a figure of 0 dB and no error, so a dead path fails the row.


5  Null frequencies
-------------------

``havsampler.measure.nulls`` deals the 42 points of a 25 MHz grid from 25 MHz
to 1.05 GHz out over two long records of 128 readings per path, each tone
3 mV and within 5 MHz of its grid point. A grid point whose larger path
amplitude lies below both neighbours is a measured null. The null error is
the largest distance from a null of the model inside the grid to the nearest
measured null, or from a measured null to the nearest null of the model. A
grid without a minimum gives the span of the grid. The harmonics of the grid
tones are not kept off the fundamentals, because at 3 mV they lie far below
the deepest null that is read.


6  Proof on the ideal-element deck
----------------------------------

tests/cases/ideal_sampler/sampler_ideal.cir holds the schedule in ideal
elements: a VCCS of 0.588 mS on each side, Cs1, Cs2 and Cov of 1.2 pF, a
readout node of 70 fF, a Cp of 2 fF, ideal switches of 10 Ω and the phases
from XSPICE gates of 1 ps with 10 ps gaps. Patches of the same folder plant
Cs1 = 0.75 Cs, Cs1 = 1.05 Cs, exchanged share1 and reset1 phases and
exchanged int1 and int2 phases. ``make method`` runs them, and
tests/test_ideal_deck.py holds every comparison below. The planted residues
against the closed form of the deck's capacitances are given in the
following table, at 252 MHz for the short form and at 251.953 MHz for the
long record.

================  ======  ============  ============  ============
Case              Kind    Short form    Long record   Closed form
                          (dB)          (dB)          (dB)
================  ======  ============  ============  ============
Cs1 = 0.75 Cs     Cs1     −32.64        −32.63        −32.58
Cs1 = 0.75 Cs     Cs2     −33.40        −33.33        −33.28
Cs1 = 0.75 Cs     image   −33.01        −32.97        −32.92
Cs1 = 1.05 Cs     Cs1     −48.56        −48.62        −48.57
Cs1 = 1.05 Cs     Cs2     −47.69        −48.06        −48.01
Cs1 = 1.05 Cs     image   −48.11        −48.34        −48.29
================  ======  ============  ============  ============

Every component of the three short-form tones lies within 0.5 dB of the
closed form at its frequency. The largest gap is +0.42 dB, at 248 MHz with
Cs1 = 1.05 Cs, where the residue is 21 dB above the short form's floor. With
share1 and reset1 exchanged the Cs1 path reads a DC gain of 0.333 against
0.792 (7.5 dB apart) and the figure is 0 dB. The null search finds minima
at 250.977, 501.953, 752.930 and 1003.906 MHz (an error of 3.9 MHz), and with
int1 and int2 exchanged at 326.172, 677.734 and 1003.906 MHz (an error of
173.8 MHz), near the 333 and 667 MHz that the review of the revised plan gives
for this exchange.


7  Numerical floor
------------------

The floor is the rejection that the short form reads on the unplanted deck,
whose response at 252 MHz is about −80 dB. ``make method`` runs the option
sets of the following table, each five times, and gives the median time of
one run on one thread.

=====================================  ======  ======  ======  ======  =====  =========  =======
Options                                Step    Cs1     Cs2     Image   Worst  Time       Seconds
                                       (ps)    (dB)    (dB)    (dB)    (dB)   points
=====================================  ======  ======  ======  ======  =====  =========  =======
reltol=1e-3 abstol=1e-12 vntol=1e-6    50      −76.4   −71.1   −76.8   69.3   10406      0.16
reltol=1e-4 abstol=1e-12 vntol=1e-6    50      −76.6   −71.9   −78.1   69.9   12212      0.21
reltol=1e-5 abstol=1e-14 vntol=1e-8    50      −76.5   −70.8   −80.0   70.8   15615      0.25
reltol=1e-3 abstol=1e-12 vntol=1e-6    20      −80.0   −80.2   −116.4  79.5   14790      0.22
reltol=1e-3 abstol=1e-12 vntol=1e-6    10      −80.1   −80.0   −111.7  79.5   22524      0.32
=====================================  ======  ======  ======  ======  =====  =========  =======

The Cs1, Cs2 and image columns are read at 252 MHz, and the worst column is
the rejection over the three tones. The first set holds at least 60 dB on
each path and on the image with 11 dB to spare, at the fewest time points,
and is fixed in [spice] of signoff/sampler.toml for every bench. The output
benches carry a print and maximum step of 50 ps in their .tran line, because
ngspice takes no option for the largest step. Tighter tolerances at 50 ps
gain less than 2 dB, while 20 ps removes the error of the 50 ps steps at
1.42 times the time points. The cost of the block follows its time points,
so the same ratios are expected there. The signoff clock bench gives the
same figures with these options as before (clock_gap_max 99.28 ps, run as
``signoff run signoff/sampler.toml --only pex,spec``). The options are still
to be checked once on the extracted top against a 10 ps run, because that top
does not exist yet.


8  Refused inputs
-----------------

Every reader and printer refuses what it cannot read and prints no figure
for it. The cases are listed in the following table, and each has a test
with a case just past its limit where there is one.

==============================================  ===========================
Input                                           Refused by
==============================================  ===========================
a plan whose tones are not coherent             tones.check
two tones on one alias bin, a harmonic on an    tones.check, tones.plan
alias bin, a tone on DC or half the rate
a record shorter than its plan                  tones.readings, alias.pick
a missing path or reading, NaN samples          tones.readings, alias.pick
a garbled, short or non-rising ngspice line     tone_bench.waves
a reading while C_L is reset                    tone_bench.read
a strobe fall away from the schedule            tone_bench.read
a dead path (gain off by more than 3 dB)        alias.figures, a 0 dB figure
==============================================  ===========================
