.. ----------------------------------------------------------------------------
.. gm_spread.rst    gm-stage Gm spread over corners and its bias
.. ----------------------------------------------------------------------------

===========================
Gm-stage Gm spread and bias
===========================

The gm-stage takes every bias current from the ibias port through its
mirrors, so its Gm follows ibias at each corner. The bench of
doc/gm_stage.rst sinks a fixed 10 µA, and the sizing code's stage check
(``make sizing``) then reads a Gm of 0.6039, 0.5099, 0.6934 and 0.6679 mS at
tt_27, ss_125, ff_m40 and ss_m40, with the input pair at 0.25 µm. The range
is 0.5 to 0.7 mS and the stage, CMFB and bias may draw at most 330 µA from
vdda. This study finds, at
each corner, the ibias that puts Gm at each end of the range,
decides whether one fixed ibias serves every corner, and simulates a
constant-gm reference built from kit devices in place of the fixed current.
Nothing of it enters the gm-stage subcircuit.

Every figure below comes from the command of section 9 (``python -m
havsampler.measure.gm_spread``), whose output is committed as
tests/cases/gm_spread/figures.json.


1  Bench
--------

The study bench (benches/gm_spread.cir) runs the gm-stage subcircuit written
from the sizing record at the corners in the following table, with a 1.2 V
supply, vcm = 0.6 V and the record's input common mode of 0.40 V. The
resistor section goes with the MOS corner as the capacitor section does, and
as the specification's corner table pairs them (wcs with ss, bcs with ff).

======  ==========  ===========  ========
Corner  MOS         Temperature  Resistor
======  ==========  ===========  ========
tt_27   mos_tt      27 °C        res_typ
ss_125  mos_ss      125 °C       res_wcs
ff_m40  mos_ff      −40 °C       res_bcs
ss_m40  mos_ss      −40 °C       res_wcs
======  ==========  ===========  ========

The supply current is read from vdda with the outputs free, so it holds the
stage, the CMFB, the bias block and, where one is placed, the reference. Gm
is then read with both outputs held at vcm as the central difference of the
differential output current over ±1 mV at zero input, which is how the DC
bench and the sizing code's stage check take it. A 0 V source in series with
the ibias port reads the current that reaches it. At 10 µA the bench
reproduces the record's stage check within 0.008 % in Gm and exactly in
supply current at every corner, and the command fails when a corner departs
by more than 0.5 %.


2  Search
---------

Gm and the supply current rise with ibias at every corner, and each target
is found by bisection over 2 to 20 µA with exactly 12 halvings, which leaves
4.4 nA. Every reading must lie between the readings at the ends of the
interval it splits, so a reading that falls is refused. Each ibias given is
the end of the last interval on the side that meets the limit, and its Gm
and supply are the ones simulated there. At ss_125 Gm stays under 0.7 mS up
to 20 µA (0.689 mS at 603 µA), so the window is open above there. A corner
takes 34 to 43 runs.


3  Window of each corner
------------------------

The ibias for each Gm target and for the current budget is given in the
following table, from ``python -m havsampler.measure.gm_spread``, with the
supply current at each.

======  =======  ======  =======  ======  =======  ======  =======  ======
Corner  Gm 0.5 mS        Gm 0.6 mS        Gm 0.7 mS        Supply 330 µA
------  ---------------  ---------------  ---------------  ---------------
\       ibias    Supply  ibias    Supply  ibias    Supply  ibias    Gm
        (µA)     (µA)    (µA)     (µA)    (µA)     (µA)    (µA)     (mS)
======  =======  ======  =======  ======  =======  ======  =======  ======
tt_27   7.142    218.6   9.884    302.0   13.206   402.7   10.802   0.6297
ss_125  9.651    294.5   13.826   420.5   > 20     603.4   10.820   0.5318
ff_m40  5.551    170.8   7.678    235.6   10.174   311.6   10.776   0.7219
ss_m40  5.792    177.2   8.130    248.2   10.982   334.6   10.829   0.6951
======  =======  ======  =======  ======  =======  ======  =======  ======

Within the budget ss_125 reaches 0.5318 mS, so its window is 9.651 to
10.820 µA of ibias, 12 % wide. At the other corners the budget and the
0.7 mS end leave windows of 5.6 to 10.2 µA (ff_m40), 7.1 to 10.8 µA (tt_27)
and 5.8 to 10.8 µA (ss_m40).


4  Fixed ibias
--------------

The least fixed ibias that meets 0.5 mS at every corner is 9.651 µA, set by
ss_125, and the greatest that keeps ff_m40 at or under 0.7 mS is 10.174 µA.
The common window is therefore open by 0.523 µA, and the bench's 10 µA lies
inside it, 3.6 % above its low end and 1.7 % below its high end. The
readings at 9.651 µA are given in the following table, from ``python -m
havsampler.measure.gm_spread``.

======  ======  ======
Corner  Gm      Supply
        (mS)    (µA)
======  ======  ======
tt_27   0.5922  294.9
ss_125  0.5000  294.5
ff_m40  0.6802  295.7
ss_m40  0.6559  294.3
======  ======  ======

The spread at one current is 1.360 times against the 1.40 of the range. With
the input pair at 0.5 µm it was 1.402 times, and the window was empty by
0.031 µA (ss_125 needed 10.495 µA and ff_m40 allowed 10.464 µA). The current
is not the binding limit, since every corner draws at most 295.7 µA here.


5  Tracking law
---------------

An ibias chosen per corner is judged in the following table, from ``python
-m havsampler.measure.gm_spread``, once aimed at the 0.6 mS centre of the
range and once at its 0.5 mS low end.

========  =======  ======  =======  ======
Corner    Centre, 0.6 mS   Low end, 0.5 mS
--------  ---------------  ---------------
\         ibias    Supply  ibias    Supply
          (µA)     (µA)    (µA)     (µA)
========  =======  ======  =======  ======
tt_27     9.884    302.0   7.142    218.6
ss_125    13.826   420.5   9.651    294.5
ff_m40    7.678    235.6   5.551    170.8
ss_m40    8.130    248.2   5.792    177.2
========  =======  ======  =======  ======

Centring every corner costs 420.5 µA at ss_125, 90 µA over the budget, so
that law is out of reach. The law aimed at the low end meets both limits
with 294.5 µA at ss_125. A fixed ibias now lands inside every window of
section 3 as well, so the stage needs no tracking from its bias.


6  Constant-gm reference
------------------------

The candidate reference (benches/gm_spread_reference.cir) is a PMOS beta
multiplier with K = 4 on one rppd resistor, drawn from kit devices only. Its
devices are given in the following table.

======  ===================  ====  ====  ====  ==  ===============
Device  Role                 Type  W     L     ng  Nets
                                   (µm)  (µm)      (d g s b)
======  ===================  ====  ====  ====  ==  ===============
XMP1    diode, pair density  PMOS  0.38  0.5   1   p1 p1 vdda vdda
XMP2    K = 4 device         PMOS  1.52  0.5   4   n2 p1 r r
XMN1    mirror               NMOS  1     4     1   p1 n2 vss vss
XMN2    mirror diode         NMOS  1     4     1   n2 n2 vss vss
XMN3    output, eight times  NMOS  8     4     8   out n2 vss vss
XMS1    start-up pull-up     PMOS  0.15  10    1   s vss vdda vdda
XMS2    start-up release     NMOS  1     4     1   s n2 vss vss
XMS3    start-up injection   NMOS  0.15  0.5   1   p1 s n2 vss
XR1     resistor             rppd  0.5   192   1   vdda r vss
======  ===================  ====  ====  ====  ==  ===============

XMP1 carries 1.25 µA over 0.38 µm, the current density of the earlier input
pair at 0.5 µm, so its gm/Id followed that pair's over the corners. The
bench keeps it as it was, so this section compares the reference with a
fixed current on the present stage and does not retune it to the 0.25 µm
pair. XR1 is about 99 kΩ at res_typ (260 Ω per square over 192/0.506
squares). Its length was set by hand so that ss_125 fell inside its window
with the earlier pair, and no other corner was aimed at. The reference's
output replaces the fixed current at the ibias port, and its own branches,
start-up included, count in the supply.

The results at every corner and every resistor section are given in the
following table, from ``python -m havsampler.measure.gm_spread``. The rows
marked paired use the section of section 1.

======  ========  ======  ======  ======  =========  ======
Corner  Resistor  ibias   Gm      Supply  Reference  Paired
                  (µA)    (mS)    (µA)    (µA)
======  ========  ======  ======  ======  =========  ======
tt_27   res_typ   9.989   0.6035  308.2   2.98       yes
tt_27   res_wcs   8.796   0.5626  271.6   2.68
tt_27   res_bcs   11.524  0.6519  355.1   3.36
ss_125  res_typ   12.121  0.5637  372.5   3.33
ss_125  res_wcs   10.665  0.5278  328.2   2.97       yes
ss_125  res_bcs   14.000  0.6034  429.6   3.80
ff_m40  res_typ   8.780   0.6460  272.1   2.93
ff_m40  res_wcs   7.737   0.6026  240.1   2.67
ff_m40  res_bcs   10.120  0.6979  313.2   3.26       yes
ss_m40  res_typ   7.788   0.5865  240.4   2.51
ss_m40  res_wcs   6.834   0.5470  211.1   2.27       yes
ss_m40  res_bcs   9.021   0.6335  278.1   2.82
======  ========  ======  ======  ======  =========  ======

With the paired sections the reference meets the range at all four corners,
from 0.5278 mS at ss_125 to 0.6979 mS at ff_m40 (1.322 times), and draws at
most 328.2 µA at ss_125. The margins are small: 1.8 µA under the budget at
ss_125 and 0.3 % under 0.7 mS at ff_m40. The spread narrows from 1.36 to
1.32 times and no further, because the resistor's own spread (234 to 286 Ω
per square, 1.22 times) replaces most of the MOS spread. gm·R of a beta
multiplier also falls from ln K towards 2(1 − 1/√K) as its devices move
towards strong inversion, which they do at 125 °C, and that lowers ss_125
further.

The sheet resistance of rppd does not follow the MOS corner on a wafer. With
res_typ or res_bcs at ss_125 the reference asks for 12.1 and 14.0 µA and
the stage draws 372.5 and 429.6 µA, and tt_27 with res_bcs draws 355.1 µA,
all over the 330 µA budget. Gm stays within 0.5 to 0.7 mS in every row.


7  Hand checks
--------------

Gm of a device goes as Id to the power 1/(2 − ρ), where ρ is its gm/Id over
the weak-inversion value 1/(n·Ut). That power is 1/2 in the square law and 1
in weak inversion. The record's pair gm/Id at tt_27 is 9.33 and the kit PMOS
at 0.25 µm peaks at 29.28 in the sizing tables, so ρ = 0.319 and the power
is 0.595. The ibias ratio of 13.206/7.142 = 1.849 of section 3 then predicts
a Gm ratio of 1.441, where the bench gives 0.7/0.5 = 1.40 (2.9 % apart). The
differential Gm is the gm of one pair side, which carries 6.5 times ibias
through the tail mirror, so 9.33 × 6.5 × 9.884 µA = 0.5996 mS is expected at
the 0.6 mS point of tt_27 (0.1 % apart). Both checks are in
tests/test_gm_spread.py with a 10 % tolerance, which a factor of 2 in either
current or Gm would break.


8  Conclusion
-------------

A fixed ibias meets 0.5 to 0.7 mS at all four corners within the 330 µA
budget: every value from 9.651 to 10.174 µA does, and the bench's 10 µA
gives 0.6039, 0.5099, 0.6934 and 0.6679 mS at tt_27, ss_125, ff_m40 and
ss_m40. The input pair at 0.25 µm spreads less over the corners than at
0.5 µm (gm-stage datasheet, section 5), which opened the window. The
constant-gm reference meets the range at the paired corners only, with
1.8 µA of current to spare at ss_125, and an rppd sheet resistance off its
paired section takes the stage to 355 to 430 µA, so the reference is no
improvement on the fixed current.

The study does not cover mismatch or statistical sections of the reference
and stage, a start-up transient of the reference (its operating point is
found with the start-up devices in place), the pair's gm/Id at ff_m40 with
the reference, or the HD3, CMFB loop and noise benches with the reference in
place.


9  Reproduction
---------------

The figures come from the following command, run from the project root with
``PDK_ROOT`` set after ``make sizing``. It writes the schematic into the run
folder, runs each corner in its own folder with at most two ngspice runs at
once (one thread each), prints the tables and writes the JSON file. It fails
when a run fails, a reading is missing or does not rise, a bracket does not
hold a target, or the 10 µA readings depart from the record's stage check.
The verdicts themselves are findings and do not set the exit status.

::

    build/venv/bin/python -m havsampler.measure.gm_spread \
        --record build/sizing/record.json --folder build/gm_spread/runs \
        --devices build/gm_spread/devices --json build/figures/gm_spread.json

The whole study took 58.0 s on this machine (two cores, two runs at once) for
159 fixed-ibias runs and 12 reference runs. The tests
(tests/test_gm_spread.py) run no ngspice and take under a second.
