.. ----------------------------------------------------------------------------
.. gm_stage.rst    gm-stage schematic, testbenches and figures
.. ----------------------------------------------------------------------------

========
Gm-stage
========

The gm-stage turns the differential input voltage into the current that the
sampler integrates on its MIM capacitors in 2 ns windows. It is a PMOS-input
fully differential folded cascode with a continuous-time common-mode feedback
(CMFB) that holds the output common mode at vcm. Every device size comes from
the sizing record that ``python -m havsampler.sizing`` writes, and the
schematic is written from that record and from the netlists of the project's
own differential pair cells, so the signed-off pair layouts are the ones the
stage uses.


1  Topology
-----------

The input pair (M1a, M1b) is a PMOS pair whose n-well is tied to its common
source, fed by a single PMOS tail (M0) without a cascode. Its drain currents
fold at fa and fb into NMOS sinks (M3a, M3b) and NMOS cascodes (M4a, M4b), and
PMOS sources (M6, M7) with PMOS cascodes (M5a, M5b) close the output branches.
Each NMOS cascode is regulated by a PMOS-input five-transistor amplifier (MA1
to MA4, tail MAT) that holds its fold node at the fold voltage of the bias
replica (xn), because the kit's NMOS devices reach a gm/gds of only about 20
at that drain voltage.

Two NMOS pairs (MC1, MC2) compare voutp and voutn with vcm at their gates, so
they sense the outputs without loading them. The currents of their vcm-side
devices meet in the PMOS diode MD2, whose mirrors M7a and M7b carry part of
each branch source current, so a rising output common mode takes current
from both outputs. The bias block (MB devices) is fed by the ibias current
that the testbench sinks, and every reference that feeds a mirror has a
cascode so that it sees the drain voltage of its mirror.


2  Ports
--------

The subcircuit's ports are listed in the following table, in their order.

======  =========  =============================================
Port    Direction  Function
======  =========  =============================================
vinp    input      positive input, 0.40 V common mode
vinn    input      negative input
voutp   output     positive output current, held near vcm
voutn   output     negative output current
vcm     input      0.60 V, CMFB reference
ibias   input      reference current, 10 µA sunk by the bench
vdda    supply     1.2 V
vss     ground     substrate and NMOS bulk
======  =========  =============================================


3  Devices
----------

The devices of the sizing record are given in the following table. W is the
total width over ng fingers and Id the nominal drain current. M1a and M1b are
drawn as one instance of differential_pair_input (four fingers per side in
ABBA order with end dummies). MC1a with MC2a and MC1b with MC2b are two
instances of differential_pair_cmfb, side A sensing the output and side B
taking vcm. Every other device is one sg13_lv_nmos or sg13_lv_pmos instance
with the record's w, l and ng and no multiplier.

======  ===========  ====  ======  ====  ==  ======  ====  ======  ======  ======  ====
Device  Role         Type  W       L     ng  Finger  Id    Drain   Gate    Source  Bulk
                           (µm)    (µm)      (µm)    (µA)
======  ===========  ====  ======  ====  ==  ======  ====  ======  ======  ======  ====
M0      tail         PMOS  122.72  1     26  4.72    130   tail    ibias   vdda    vdda
M1a     pair         PMOS  19.68   0.5   4   4.92    65    fa      vinp    tail    tail
M1b     pair         PMOS  19.68   0.5   4   4.92    65    fb      vinn    tail    tail
M3a     sink         NMOS  37.38   1     21  1.78    105   fa      vbn     vss     vss
M3b     sink         NMOS  37.38   1     21  1.78    105   fb      vbn     vss     vss
M4a     ncascode     NMOS  30.52   0.5   8   3.815   40    voutn   ga      fa      vss
M4b     ncascode     NMOS  30.52   0.5   8   3.815   40    voutp   gb      fb      vss
M5a     pcascode     PMOS  43.04   0.25  8   5.38    40    voutn   vbpc    pa      vdda
M5b     pcascode     PMOS  43.04   0.25  8   5.38    40    voutp   vbpc    pb      vdda
M6a     source       PMOS  8.85    1     2   4.425   10    pa      vbs     vdda    vdda
M6b     source       PMOS  8.85    1     2   4.425   10    pb      vbs     vdda    vdda
M7a     source_cmfb  PMOS  13.89   0.5   3   4.63    30    pa      vcmfb   vdda    vdda
M7b     source_cmfb  PMOS  13.89   0.5   3   4.63    30    pb      vcmfb   vdda    vdda
MA1a    boost_pair   PMOS  1.1     0.5   1   1.1     5     da      xn      sa      sa
MA2a    boost_pair   PMOS  1.1     0.5   1   1.1     5     ga      fa      sa      sa
MATa    boost_tail   PMOS  9.44    1     2   4.72    10    sa      ibias   vdda    vdda
MA3a    boost_load   NMOS  1.53    1     1   1.53    5     da      da      vss     vss
MA4a    boost_load   NMOS  1.53    1     1   1.53    5     ga      da      vss     vss
MA1b    boost_pair   PMOS  1.1     0.5   1   1.1     5     db      xn      sb      sb
MA2b    boost_pair   PMOS  1.1     0.5   1   1.1     5     gb      fb      sb      sb
MATb    boost_tail   PMOS  9.44    1     2   4.72    10    sb      ibias   vdda    vdda
MA3b    boost_load   NMOS  1.53    1     1   1.53    5     db      db      vss     vss
MA4b    boost_load   NMOS  1.53    1     1   1.53    5     gb      db      vss     vss
MC1a    cmfb_pair    NMOS  7.24    1     4   1.81    5     csense  voutp   ca      vss
MC2a    cmfb_pair    NMOS  7.24    1     4   1.81    5     vcmfb   vcm     ca      vss
MC1b    cmfb_pair    NMOS  7.24    1     4   1.81    5     csense  voutn   cb      vss
MC2b    cmfb_pair    NMOS  7.24    1     4   1.81    5     vcmfb   vcm     cb      vss
MCTa    cmfb_tail    NMOS  4.02    1     2   2.01    10    ca      vbt     vss     vss
MCTb    cmfb_tail    NMOS  4.02    1     2   2.01    10    cb      vbt     vss     vss
MD1     cmfb_load    PMOS  4.63    0.5   1   4.63    10    y3      csense  vdda    vdda
MD1c    cmfb_load    PMOS  10.76   0.25  2   5.38    10    csense  vbpc    y3      vdda
MD2     cmfb_load    PMOS  4.63    0.5   1   4.63    10    y2      vcmfb   vdda    vdda
MD2c    cmfb_load    PMOS  10.76   0.25  2   5.38    10    vcmfb   vbpc    y2      vdda
MB1     bias         PMOS  9.44    1     2   4.72    10    y1      ibias   vdda    vdda
MB1c    bias         PMOS  10.76   0.25  2   5.38    10    ibias   vbpc    y1      vdda
MB2     bias         PMOS  4.72    1     1   4.72    5     y4      ibias   vdda    vdda
MB2c    bias         PMOS  5.38    0.25  1   5.38    5     vbn     vbpc    y4      vdda
MB3c    bias         NMOS  3.815   0.5   1   3.815   5     vbn     vbnc    xn      vss
MB3     bias         NMOS  1.78    1     1   1.78    5     xn      vbn     vss     vss
MB6     bias         PMOS  4.72    1     1   4.72    5     y6      ibias   vdda    vdda
MB6c    bias         PMOS  5.38    0.25  1   5.38    5     vbt     vbpc    y6      vdda
MB7     bias         NMOS  2.01    1     1   2.01    5     vbt     vbt     vss     vss
MB8c    bias         NMOS  3.815   0.5   1   3.815   5     vbs     vbnc    x8      vss
MB8     bias         NMOS  1.78    1     1   1.78    5     x8      vbn     vss     vss
MB9c    bias         PMOS  5.38    0.25  1   5.38    5     vbs     vbpc    xp      vdda
MB9     bias         PMOS  4.425   1     1   4.425   5     xp      vbs     vdda    vdda
MB5     bias         NMOS  1       0.13  1   1       15    vbnc    vbnc    vss     vss
MB11    bias         PMOS  1.015   0.25  1   1.015   15    vbpc    vbpc    vdda    vdda
MB4     bias         PMOS  14.16   1     3   4.72    15    vbnc    ibias   vdda    vdda
MB10c   bias         NMOS  11.445  0.5   3   3.815   15    vbpc    vbnc    x10     vss
MB10    bias         NMOS  5.34    1     3   1.78    15    x10     vbn     vss     vss
======  ===========  ====  ======  ====  ==  ======  ====  ======  ======  ======  ====

The pair cell takes its fingers in groups of four and needs fingers of at
least 1.5 µm, so the sizing code splits the 5 µA of each CMFB device into four
fingers of 1.25 µA, and it refuses a pair device that breaks either rule. Pair
fingers are rounded to 0.01 µm. The pair cell places its three Metal2 straps
on the grid one by one, and a finger of an odd number of 5 nm steps (1.815 µm,
for example) leaves 0.205 µm between two straps, which fails the Metal2 space
rule (M2.b). Both pair cells at these sizes pass DRC, LVS and parasitic
extraction in signoff.

The schematic writer refuses a record that lacks a device of the table, holds
one twice or holds an unknown one, gives a size that is not a positive number
on the 5 nm grid, a finger count below one, a width that is not the finger
width times the finger count, a length below 0.13 µm, a model other than
sg13_lv_nmos and sg13_lv_pmos, a malformed net, or a kit other than
ihp-sg13g2. It also refuses pair devices that differ from each other or from
the signed-off pair cells.


4  Testbenches
--------------

Every bench runs the written subcircuit at the corners in the following
table, with the kit's cornerMOSlv.lib and cornerCAP.lib sections, a 1.2 V
supply, ibias = 10 µA sunk by the bench, vcm = 0.6 V and the record's input
common mode of 0.40 V. The slow and cold crossing keeps the capacitor section
that signoff pairs with ss. Each ngspice run uses one thread, its own folder
and a fixed random seed.

======  ==========  ===========  =========
Corner  MOS         Temperature  Capacitor
======  ==========  ===========  =========
tt_27   mos_tt      27 °C        cap_typ
ss_125  mos_ss      125 °C       cap_wcs
ff_m40  mos_ff      −40 °C       cap_bcs
ss_m40  mos_ss      −40 °C       cap_wcs
======  ==========  ===========  =========

The DC bench (benches/gm_stage_dc.cir) first leaves the outputs free, so the
CMFB sets their common mode, and reads the supply current from vdda and the
common-mode error against vcm. It then holds each output at vcm through a 0 V
source. Gm is the slope at zero input of the differential output current
(ip − in) over the differential input, swept over ±120 mV in 1 mV steps, and
the same curve gives a DC-curve HD3 at 80 mV peak. The output resistance of
each output to ground comes from a ±10 mV differential step of the held
outputs, and the differential output resistance is twice that. A noise
analysis at 200 MHz gives the noise factor as in the sizing code.

The HD3 bench (benches/gm_stage_hd3.cir) loads each output with Cs, four
cap_cmim units of 14.09 µm with the bottom plate on vss as in the filter
array. An ideal switch of 1 Ω in the testbench resets each output to vcm for
the last 40 ps of every 2 ns window (10 ps edges), so each window integrates
for 1.945 ns from vcm. The input is a tone of 2/101 times 500 MHz
(9.901 MHz) at 80 mV peak differential. After 20 windows of settling, the
differential output is sampled at the start of each reset edge, which is a
breakpoint of the run, over 101 windows (two tone cycles). HD3 is the third
harmonic over the fundamental in the DFT of the 101 samples. It is divided by
the magnitude of the window's own transfer, sinc(f·1.945 ns), at the
fundamental and the third harmonic, a correction of 0.5 %. A record started
after 40 windows (the command of section 10 with ``--settle 40 --benches
hd3``) gave the same HD3 within 0.01 % of its value at tt_27 and ff_m40.

The loop bench (benches/gm_stage_loop.cir) measures the CMFB loop with Cs on
each output and the inputs at the common mode. The writer brings vcmfb out
twice, once on the CMFB diode side (MD2, MD2c, MC2a, MC2b) and once on the
gates of M7a and M7b, and the bench joins them with a 0 V source, so the
operating point is that of the closed loop. vcmfb is a diode node of low
impedance, and the M7 gates load it heavily, so an L/C break there would drop
that load. The loop gain T is therefore taken from two AC sweeps, one driving
the series source (Tv = −v(vcmfb) / v(gates)) and one injecting a current into
the gate side (Ti = i / (1 − i) from the source current i), as
T = (Tv·Ti − 1) / (Tv + Ti + 2). This counts the loading of both sides and is
exact for a loop without reverse transmission. The phase margin is 180° plus
the phase of T where the magnitude of T falls through unity, and the least
one counts if it does so more than once.


5  Predicted and simulated figures
----------------------------------

The sizing record's predictions are set against the benches in the following
table. The predicted Gm and HD3 come from the record's pair bench (ideal
tail, drains at the simulated fold node) and the predicted current is the sum
of the sized drain currents from vdda. The bench HD3 is the transient one.
The limits are 10 % for Gm and current and 20 % for HD3.

======  ======  ======  =====  ======  ======  =====  ======  ======  =====
Corner  Gm      Gm      Gap    I       I       Gap    HD3     HD3     Gap
        record  bench          record  bench          record  bench
        (mS)    (mS)    (%)    (µA)    (µA)    (%)    (%)     (%)     (%)
======  ======  ======  =====  ======  ======  =====  ======  ======  =====
tt_27   0.5895  0.5882  −0.2   300.0   299.6   −0.1   0.528   0.501   −5.2
ss_125  0.4948  0.4872  −1.5   300.0   299.1   −0.3   0.386   0.366   −5.3
ff_m40  0.6779  0.6854  +1.1   300.0   300.8   +0.3   0.677   0.633   −6.6
ss_m40  0.6682  0.6641  −0.6   300.0   297.5   −0.8   0.652   0.606   −7.1
======  ======  ======  =====  ======  ======  =====  ======  ======  =====

Every figure agrees with the record within its limit at every corner. The
bench Gm and supply current also agree with the sizing code's own stage check
(the record's simulated figures) to four digits.

The other DC figures are given in the following table. The sampled
common-mode error is the largest magnitude of (voutp + voutn)/2 − vcm at the
sample instants of the HD3 bench, where every window starts from vcm.

======  ==========  ==========  ===========  ============  ============
Corner  CM error    CM error    Rout, each   Rout,         Supply,
        free (mV)   sampled     output (kΩ)  differential  outputs held
                    (mV)                     (kΩ)          (µA)
======  ==========  ==========  ===========  ============  ============
tt_27   +1.54       0.64        1655         3310          300.4
ss_125  −2.74       0.70        1531         3062          298.0
ff_m40  +7.02       3.32        1494         2987          305.4
ss_m40  −8.74       3.10        1588         3175          292.3
======  ==========  ==========  ===========  ============  ============

The output resistance stays above the 500 kΩ target and the free common-mode
error within the sizing code's 10 mV at every corner.


6  Harmonic distortion
----------------------

The transient HD3 is the second simulation of the sizing code's HD3, which
it takes from DC transfer curves. Both are given in the following table, in
percent at 80 mV peak differential.

======  ==========  ===========  ===========  =========  =========  =======
Corner  Pair bench  Stage curve  Stage curve  Transient  Transient  Gap to
        (record)    (record)     (bench)      raw        corrected  record
======  ==========  ===========  ===========  =========  =========  =======
tt_27   0.528       0.523        0.523        0.498      0.501      −5.2
ss_125  0.386       0.380        0.380        0.364      0.366      −5.3
ff_m40  0.677       0.668        0.668        0.630      0.633      −6.6
ss_m40  0.652       0.639        0.639        0.603      0.606      −7.1
======  ==========  ===========  ===========  =========  =========  =======

The transient reads 3.9 to 5.2 % below the stage's DC curve and 5.2 to 7.1 %
below the record's prediction at every corner, well within the 20 % limit. The worst corner is ff_m40 in both methods, with
0.63 % against the block's 2 % THD row.


7  CMFB loop
------------

The CMFB loop gain with Cs on each output is given in the following table.

======  ========  =========  =====
Corner  DC gain   Crossover  Phase
        (dB)      (MHz)      margin
======  ========  =========  =====
tt_27   53.3      24.9       47.1°
ss_125  49.9      18.2       53.6°
ff_m40  55.0      32.2       40.5°
ss_m40  53.3      26.8       48.7°
======  ========  =========  =====

The least margin is 40.5° at ff_m40, below the 45° that such a loop is
usually held to, and the pending list keeps it as
``miss:gm_stage:cmfb_phase_margin``. Cs is the lightest load of normal operation. In slots 0 and 2 the
outputs carry 2 Cs, and only in the break-before-make gaps of at most 100 ps
do they carry less than Cs.


8  Noise budget
---------------

Cs is four units of 14.09 µm cap_cmim, 1200.2 fF at cap_typ. The noise of
one differential output sample is the integration term of equation 3.8 of
the thesis "Reduced Area Discrete-Time Down-Sampling Filter Embedded With
Windowed Integration Samplers" (Section III.C) for each side, with the
stage's simulated noise factor F, together with the reset and split terms
kT/(2 Cs) per side and the readout reset (70 fF shared with 2 Cs). The
budget with the bench's Gm and noise factor and the corner's capacitor
section is given in the following table, with the signal at 80 mV peak
differential.

======  =======  ====  ===========  =====  =======  =====  ======  ======
Corner  Cs       F     Integration  Reset  Readout  Total  SNR     SNR
        (fF)           (µV)         (µV)   (µV)     (µV)   bench   record
                                                           (dB)    (dB)
======  =======  ====  ===========  =====  =======  =====  ======  ======
tt_27   1200.2   4.25  146.9        58.8   9.8      158.6  50.62   50.68
ss_125  1319.3   3.97  135.4        64.5   10.2     150.3  48.65   48.71
ff_m40  1081.1   4.42  158.3        54.6   9.5      167.7  52.35   52.40
ss_m40  1319.3   4.51  128.9        49.4   7.8      138.3  52.07   52.13
======  =======  ====  ===========  =====  =======  =====  ======  ======

The schematic's noise factor reads 1.4 to 1.7 % above the sizing code's. The
two netlists differ only in the input and CMFB pairs, which the sizing code
writes as one instance of four fingers per side and the pair cells as four
single-finger instances. Both the record and the bench take cap_wcs at
ss_m40, the capacitor section that signoff pairs with ss.


9  Figures off target
---------------------

Gm at ss_125 is 0.4872 mS, 2.6 % under the 0.5 mS low end of the 0.5 to
0.7 mS range. The range applies at tt_27 in the sizing code, and this is the
listed miss ``miss:sizing:gm_ss_125``. Every other figure of sections 5 to 8
meets its target or has none (the phase margin and the SNR).


10  Reproduction
----------------

The record and the written schematic come from the following commands, run
from the project root with ``PDK_ROOT`` set. The second writes
build/netlist/gm_stage.spice with the two pair subcircuits ahead of the
gm_stage subcircuit and refuses a record as section 3 describes.

::

    build/venv/bin/python -m havsampler.sizing --folder build/sizing
    build/venv/bin/python -m havsampler.blocks.gm_stage \
        --record build/sizing/record.json --out build/netlist/gm_stage.spice

The figures of sections 4 to 8 come from the following command. It writes
the schematic and its probed copy into the run folder, runs the three
benches at the four corners, prints the table of figures, writes them to the
JSON file and exits with an error when a figure leaves its agreement limit
or a run gives no value.

::

    build/venv/bin/python -m havsampler.measure.gm_stage_bench \
        --record build/sizing/record.json --folder build/gmbench/runs \
        --devices build/gmbench/devices --json build/gmbench/figures.json

CI runs the same command through ``make gm-stage``. The run times on this
machine (two cores, one run at a time) are given in the following table, in
seconds.

======  ====  =====  ====  =====
Corner  DC    HD3    Loop  Total
======  ====  =====  ====  =====
tt_27   1.0   12.9   0.6   14.5
ss_125  0.8   11.6   0.5   12.9
ff_m40  1.1   12.7   0.8   14.6
ss_m40  1.5   13.6   1.0   16.1
======  ====  =====  ====  =====

The whole set took 58.4 s with the schematic writing, and 60.5 s in an
earlier run of the same command. The tests
(tests/test_gm_stage_schematic.py and tests/test_gm_stage_bench.py) take
about 6 s and hold one short ngspice run, the loop bench's two sweeps on a
loop of ideal elements whose loop gain is known.
