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
M5a     pcascode     PMOS  43.05   0.25  5   8.61    40    voutn   vbpc    pa      vdda
M5b     pcascode     PMOS  43.05   0.25  5   8.61    40    voutp   vbpc    pb      vdda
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

The extraction writes one device per finger, so the sizing code draws each
device in the widest fingers of at most 10 µm that keep its mirror ratios. A
mirror is a set of devices of one kind, length and sizing family whose gates
and sources share nets. The sizing first gives each family one finger whose
current divides the current of every member, and then merges the unit fingers
of a mirror by the largest common factor of their counts that keeps the
finger within 10 µm, so every member keeps one finger width and the fingers
keep the ratio of the currents. Every other device except the pairs takes the
fewest fingers of at most 10 µm for its width, each finger on the 5 nm grid.
The record lists each mirror with its fingers and, where it keeps its unit
fingers, the reason.

Every mirror of this stage keeps its unit fingers, because each holds a
device of one finger. The mirrors are given in the following table.

=====  ======  ====  ======================================  ======  ================
Gate   Source  Type  Devices and fingers                     Finger  One finger
                                                             (µm)
=====  ======  ====  ======================================  ======  ================
vbn    vss     NMOS  M3a 21, M3b 21, MB3 1, MB8 1, MB10 3    1.78    MB3, MB8
ibias  vdda    PMOS  M0 26, MATa 2, MATb 2, MB1 2, MB2 1,    4.72    MB2, MB6
                     MB6 1, MB4 3
vcmfb  vdda    PMOS  M7a 3, M7b 3, MD2 1                     4.63    MD2
vbs    vdda    PMOS  M6a 2, M6b 2, MB9 1                     4.425   MB9
vbt    vss     NMOS  MCTa 2, MCTb 2, MB7 1                   2.01    MB7
da     vss     NMOS  MA3a 1, MA4a 1                          1.53    MA3a, MA4a
db     vss     NMOS  MA3b 1, MA4b 1                          1.53    MA3b, MA4b
=====  ======  ====  ======================================  ======  ================

Outside the mirrors, the PMOS cascodes M5a and M5b are drawn in five fingers
of 8.61 µm in place of eight of 5.38 µm, and the grid moves their width from
43.04 µm to 43.05 µm. MD1c, MD2c and MB1c (10.76 µm) need two fingers in any
case, and every other such device already has one. The NMOS cascodes M4a and
M4b (eight fingers of 3.815 µm) and the vbpc leg cascode MB10c (three) are
held in their unit fingers. Merged as well, into four fingers of 7.63 µm and
two of 5.725 µm, they move the free output common mode at ss_m40 to
−10.4 mV, past the sizing code's 10 mV limit, and ``make sizing`` stops
there (run with the held list of the sizing choices emptied). The wider M4
fingers need less gate voltage, and the boost amplifier's finite gain lets
the fold node follow. Merging M5a and M5b alone moves the error at ss_m40
from −9.961 mV to −9.996 mV (``make sizing``).

The schematic writer refuses a record that lacks a device of the table, holds
one twice or holds an unknown one, gives a size that is not a positive number
on the 5 nm grid, a finger count below one, a width that is not the finger
width times the finger count, a length below 0.13 µm, a model other than
sg13_lv_nmos and sg13_lv_pmos, a malformed net, or a kit other than
ihp-sg13g2. It also refuses pair devices that differ from each other or from
the signed-off pair cells.

The layout finds the mirrors again from the record's model, length, gate
and source of each device. It refuses a record in which the members of a
mirror differ in finger width or do not all carry the same current per
finger, and it names the devices.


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
after 40 windows (the command of section 13 with ``--settle 40 --benches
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

The step bench (benches/gm_stage_step.cir) loads each output with Cs and
holds the inputs at their common mode. It starts from the operating point,
holds it for 20 ns and then raises vcm by 10 mV in 10 ps, and it records the
output common mode (voutp + voutn)/2 for 200 ns after the step. The
overshoot is the largest excursion beyond the final change, in percent of
that change, and the settling time runs from the step to the last instant
outside a band of 1 % of the change. The final change must lie within 5 % of
the step and within 2 % of the change that the DC bench gives at vcm = 0.60 V
and 0.61 V, which is the second simulation of this figure. A record whose
last 10 % leaves the band is refused rather than measured.

Every bench also runs on the extracted gm-stage (section 11). The bench then
reads signoff's extracted subcircuit, puts its ports in the order of
section 2 and, for the loop bench, moves the gates of the six extracted M7
fingers (those with the gate on vcmfb and the drain or source on pa or pb)
to the probe node. It refuses an extraction whose ports, probe fingers or
lines it cannot read.


5  Predicted and simulated figures
----------------------------------

The sizing record's predictions are set against the benches of the schematic
in the following table. The predicted Gm and HD3 come from the record's pair
bench (ideal tail, drains at the simulated fold node) and the predicted
current is the sum of the sized drain currents from vdda. The bench HD3 is
the transient one. The limits are 10 % for Gm and current and 20 % for HD3.

======  ======  ======  =====  ======  ======  =====  ======  ======  =====
Corner  Gm      Gm      Gap    I       I       Gap    HD3     HD3     Gap
        record  bench          record  bench          record  bench
        (mS)    (mS)    (%)    (µA)    (µA)    (%)    (%)     (%)     (%)
======  ======  ======  =====  ======  ======  =====  ======  ======  =====
tt_27   0.5895  0.5877  −0.3   305.0   304.5   −0.1   0.528   0.501   −5.1
ss_125  0.4948  0.4875  −1.5   305.0   304.2   −0.3   0.386   0.365   −5.4
ff_m40  0.6779  0.6835  +0.8   305.0   305.5   +0.2   0.677   0.635   −6.3
ss_m40  0.6682  0.6621  −0.9   305.0   302.3   −0.9   0.652   0.609   −6.6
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
tt_27   +1.136      0.49        1471         2942          305.1
ss_125  −2.445      0.63        1368         2735          303.3
ff_m40  +5.992      2.83        1354         2708          309.5
ss_m40  −9.996      3.53        1445         2891          296.3
======  ==========  ==========  ===========  ============  ============

The output resistance stays above the 500 kΩ target and the free common-mode
error within the sizing code's 10 mV at every corner, at ss_m40 by only 4 µV
(section 3).


6  Harmonic distortion
----------------------

The transient HD3 is the second simulation of the sizing code's HD3, which
it takes from DC transfer curves. Both are given in the following table, in
percent at 80 mV peak differential.

======  ==========  ===========  ===========  =========  =========  =======
Corner  Pair bench  Stage curve  Stage curve  Transient  Transient  Gap to
        (record)    (record)     (bench)      raw        corrected  record
======  ==========  ===========  ===========  =========  =========  =======
tt_27   0.528       0.524        0.524        0.499      0.501      −5.1
ss_125  0.386       0.380        0.380        0.364      0.365      −5.4
ff_m40  0.677       0.670        0.670        0.632      0.635      −6.3
ss_m40  0.652       0.642        0.642        0.606      0.609      −6.6
======  ==========  ===========  ===========  =========  =========  =======

The transient reads 4.3 to 5.2 % below the stage's DC curve and 5.1 to 6.6 %
below the record's prediction at every corner, well within the 20 % limit.
The worst corner is ff_m40 in both methods, with 0.64 % against the block's
2 % THD row.


7  CMFB loop
------------

The CMFB loop gain with Cs on each output is given in the following table
for the schematic and the extracted cell.

======  ========  =========  =========  ======  =========
Corner  DC gain   Crossover  Crossover  Phase   Phase
        (dB)      schematic  extracted  margin  margin
                  (MHz)      (MHz)      schem.  extracted
======  ========  =========  =========  ======  =========
tt_27   52.2      30.1       28.4       70.3°   63.3°
ss_125  48.8      20.9       20.0       74.5°   68.1°
ff_m40  54.0      41.1       38.1       65.4°   58.3°
ss_m40  52.3      31.8       30.5       71.6°   64.1°
======  ========  =========  =========  ======  =========

The least margin is 58.3° at ff_m40 on the extracted cell, above the 45°
that such a loop is held to, at every corner. Cs is the lightest load of
normal operation. In slots 0 and 2 the outputs carry 2 Cs, and only in the
break-before-make gaps of at most 100 ps do they carry less than Cs.

The extracted margins are 4.4 to 5.4° below those of the drawing in unit
fingers (68.0°, 72.7°, 62.7° and 69.5° in the same order), while the
schematic margins are the same to 0.1°. The M5 tiles are narrower and
taller, so the terminals moved and the packing of the channel tracks changed
with them. The extraction now holds 15.4 fF between csense and xn, where the
drawing in unit fingers held 17.3 fF between ibias and xn. csense carries the common-mode signal, and xn is the
fold reference of both boost amplifiers. The loop bench at tt_27 on copies of
the extracted netlist gave 68.0° with the whole wiring capacitance of the
earlier extraction and 68.1° with only its csense and xn couplings in place
of the new ones (``python -m havsampler.measure.gm_stage_bench --extracted``
on each copy with ``--corners tt_27 --benches loop``), so that one coupling
accounts for the loss.

The margin was 40.5° at ff_m40 in the first sizing, where the CMFB sources
M7a and M7b and the diodes MD1 and MD2 had 1 µm gates. The diode node vcmfb
then carried the gate capacitance of six 4.4 µm fingers of 1 µm per side and
set a non-dominant pole near the crossover. The sizing draws these devices at
0.5 µm (family source_cmfb), which halves their gate area and moves that pole
out, and the margin rose by 25° at ff_m40. Gm stayed within 1 % of its
earlier value at every corner, the supply current rose by 1.6 % (the vbpc leg
carries 15 µA) and the output resistance fell by 8 to 11 %, still 2.7 times
the 500 kΩ target.


8  Common-mode step
-------------------

The response of the output common mode to a 10 mV step of vcm is given in
the following table, for the schematic and the extracted cell.

======  =========  =========  =========  =========  ==========
Corner  Overshoot  Overshoot  Settling   Settling   Final
        schematic  extracted  to 1 %,    to 1 %,    change
        (%)        (%)        schematic  extracted  (mV)
                              (ns)       (ns)
======  =========  =========  =========  =========  ==========
tt_27   1.10       4.64       18.6       31.5       10.506
ss_125  0.20       2.43       21.8       44.2       10.581
ff_m40  3.89       8.04       16.4       22.5       10.434
ss_m40  0.61       3.94       12.5       29.9       10.546
======  =========  =========  =========  =========  ==========

At ff_m40 the extracted cell overshoots by 8.0 % and settles to 1 % in
22.5 ns. As a hand check, a loop of two poles with the extracted margin of
58.3° has a damping ratio of 0.59 and overshoots by 10.3 % in closed loop,
and the margins of the other corners (63.3°, 68.1° and 64.1°) give 6.0, 2.6
and 5.4 % against the 4.6, 2.4 and 3.9 % of the bench. The final change is
the same on both netlists and equals the DC bench's to 0.1 µV at every
corner. It exceeds the step by 4.3 to 5.8 %, because the CMFB tails MCTa and
MCTb have no cascode, so their current, and with it the common-mode error,
rises with vcm. This is outside the bench's 5 % tracking limit at tt_27,
ss_125 and ss_m40 and is listed as ``miss:gm_stage:cm_step_tracking``. vcm
is a fixed reference in the sampler, so the figure costs no accuracy in
normal operation, and the free common-mode error of section 5 is the figure
that the specification bounds. The settling time is read where the response
last leaves the band, so a response whose overshoot is near 1 % can move it by
several nanoseconds, and it carries no limit.


9  Noise budget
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

======  =======  ====  ===========  =====  =======  =====  ======
Corner  Cs       F     Integration  Reset  Readout  Total  SNR
        (fF)           (µV)         (µV)   (µV)     (µV)   (dB)
======  =======  ====  ===========  =====  =======  =====  ======
tt_27   1200.2   4.24  146.6        58.8   9.8      158.2  50.64
ss_125  1319.3   3.95  135.1        64.5   10.2     150.1  48.67
ff_m40  1081.1   4.41  157.8        54.6   9.5      167.3  52.35
ss_m40  1319.3   4.50  128.5        49.4   7.8      137.9  52.06
======  =======  ====  ===========  =====  =======  =====  ======

Both the record and the bench take cap_wcs at ss_m40, the capacitor section
that signoff pairs with ss. On the extracted cell the noise factor at
200 MHz reads 7.5 to 8.9 % lower (3.88 against 4.24 at tt_27) and the SNR
0.3 dB higher. The wiring capacitance changes the stage's transfer at that
frequency, and the cause was not studied further.


10  Layout
----------

The layout is drawn by ``python -m havsampler.cells gm_stage`` from the same
sizing record as the schematic, and its netlist is the schematic itself, so
LVS compares the drawing with the record. It measures 163.58 µm by 37.22 µm
(6088 µm²) inside a 1 µm ptap ring on vss. Two rows face a routing channel
between them. The PMOS devices stand in the upper row in four n-well islands,
each in its own ntap ring: two on vdda and one each on sa and sb, the tails of
the regulation amplifiers, whose PMOS pairs have their bulk on their common
source. The input pair cell (differential_pair_input) stands on the axis in
its ring on tail. The NMOS devices and the two CMFB pair cells
(differential_pair_cmfb) stand in the lower row.

Every device other than the pairs is one instance of the transistor
primitive: the record's fingers in one diffusion, the gates joined by a poly
bar and a Metal1 strap below it, and the sources and drains on two Metal2
straps over the diffusion. The tail M0 is drawn as two halves of 13 fingers,
one in each half of the row. The halves of the block are mirror images about
the input pair's axis. Side a stands on the left, and each CMFB pair stands in
the half whose output it does not sense, so the wiring of voutp stays in the
right half and that of voutn in the left.

Each terminal reaches the channel by its own vertical line, on Metal3 from
the upper row and on Metal5 from the lower row, and every net has a Metal4
track in the channel. vdda and vss have 1 µm tracks, voutn and voutp share
the row between them, and fa and fb share the next. The ports are labelled on
Metal5 at the upper edge, the edge that faces the switch row, and the two
outputs and the two inputs stand at mirrored positions. The layout's figures
are given in the following table.

=================================  ==========
Quantity                           Value
=================================  ==========
Area                               6088 µm²
Fingers of the record              176
Extracted device instances         182
Channel rows                       20
=================================  ==========

The five 8.61 µm fingers of M5a and M5b are the tallest tiles of the upper
row, so the block is 3.23 µm taller and 3.78 µm narrower than the drawing in
unit fingers (5689 µm², 188 instances), and 7 % larger.

The extraction writes one device per finger, and the six instances beyond the
fingers are the end dummies of the three pair cells. The instances are
divided as in the following table.

==========================================================  =========
Devices                                                     Instances
==========================================================  =========
Seven mirrors in unit fingers (section 3)                   105
Pair cells, 24 fingers and 6 end dummies                    30
M4a, M4b and MB10c, held in unit fingers                    19
Every other device, M5a and M5b in 5 fingers each           28
Total                                                       182
==========================================================  =========

The tail mirror (37 fingers) and the sink mirror (47) alone hold 84
instances, more than the 72 that the instance budget of the block gives the
gm-stage. Their bias legs MB2, MB6, MB3 and MB8 carry one 5 µA finger each,
so no common factor merges these mirrors while the bias currents stay as they
are.


11  Extracted figures
---------------------

signoff extracts the cell with Magic's parasitic capacitance (``parasitics =
"c"``, no wiring resistance) and one device per finger. The benches of
section 4 ran on that netlist at the same four corners, and the following
table sets it against the schematic. The limits are 5 % for Gm, 2 % for the
supply current and 20 % for HD3, relative to the schematic.

======  ======  ======  =====  ======  ======  =====  ======  ======  =====
Corner  Gm      Gm      Gap    I       I       Gap    HD3     HD3     Gap
        schem.  extr.          schem.  extr.          schem.  extr.
        (mS)    (mS)    (%)    (µA)    (µA)    (%)    (%)     (%)     (%)
======  ======  ======  =====  ======  ======  =====  ======  ======  =====
tt_27   0.5877  0.5877  0.00   304.5   304.5   0.00   0.501   0.515   +2.7
ss_125  0.4875  0.4875  0.00   304.2   304.2   0.00   0.365   0.378   +3.5
ff_m40  0.6835  0.6835  0.00   305.5   305.5   0.00   0.635   0.654   +3.0
ss_m40  0.6621  0.6621  0.00   302.3   302.3   0.00   0.609   0.620   +1.9
======  ======  ======  =====  ======  ======  =====  ======  ======  =====

Every figure agrees within its limit at every corner. The DC figures (Gm,
supply current, common-mode error and output resistance) agree to the last
printed digit, because capacitance does not enter a DC solution and the
extracted fingers have the record's width and length. The extracted HD3 is
1.9 to 3.5 % higher and the extracted fundamental 3 % lower at tt_27 (68.6 mV
against 70.7 mV), because the wiring and junction capacitance of each output
adds to Cs. The extracted wiring capacitance of each output, summed over
every capacitor of the extraction on that net, is given in the following
table. It adds to Cp of the filter.

=======  ===========
Net      Wiring (fF)
=======  ===========
voutp    42.38
voutn    41.78
fa       29.22
fb       29.04
vinp     7.08
vinn     6.24
=======  ===========

The two outputs differ by 1.4 %. vinp carries more than vinn because the
input pair cell takes its side A gates from the strap above the row, so the
landing of vinp crosses the whole row on its way to the channel.


12  Figures off target
----------------------

Gm at ss_125 is 0.4875 mS, 2.5 % under the 0.5 mS low end of the 0.5 to
0.7 mS range. The range applies at tt_27 in the sizing code, and this is the
listed miss ``miss:sizing:gm_ss_125``. No fixed ibias serves all four
corners, and a constant-gm reference meets the range within 330 µA only with
its resistor corner tied to the MOS corner (doc/gm_spread.rst). The output
common mode follows a step of vcm by 4.3 to 5.8 % more than the step
(section 8, ``miss:gm_stage:cm_step_tracking``). The extracted gm-stage
holds 182 device instances against its share of 72 in the instance budget
(section 10). Every other figure of sections 5 to 11 meets its target or has
none.


13  Reproduction
----------------

The record and the written schematic come from the following commands, run
from the project root with ``PDK_ROOT`` set. ``make sizing-case`` copies the
record to tests/cases/gm_stage/record.json, the copy that the tests read. The
second command writes
build/netlist/gm_stage.spice with the two pair subcircuits ahead of the
gm_stage subcircuit and refuses a record as section 3 describes.

::

    build/venv/bin/python -m havsampler.sizing --folder build/sizing
    build/venv/bin/python -m havsampler.blocks.gm_stage \
        --record build/sizing/record.json --out build/netlist/gm_stage.spice

The schematic figures of sections 5 to 9 come from the following command
(``make gm-stage``). It writes the schematic and its probed copy into the run
folder, runs the four benches at the four corners, prints the table of
figures and writes them to the JSON file. It exits with 1 when a figure
leaves its agreement or tracking limit (a MISS line) and with 2 when a run
gives no value or an input cannot be read.

::

    build/venv/bin/python -m havsampler.measure.gm_stage_bench \
        --record build/sizing/record.json --folder build/gmbench/runs \
        --devices build/gmbench/devices --json build/figures/gm_stage.json

The layout is built by ``make cells`` and signed off by ``signoff run
signoff/sampler.toml``, which writes the extracted netlist to
build/signoff/sampler/netlists/gm_stage.spice. The extracted figures of
sections 7, 8 and 11 come from ``make gm-stage-extracted``, which runs the
same command with ``--extracted`` on that netlist, sets both JSON files side
by side with ``python -m havsampler.measure.gm_stage_compare`` and lists the
wiring capacitance of each net with ``python -m
havsampler.measure.net_capacitance``. The run times on this machine (eight
cores, one run at a time) are given in the following table, in seconds.

=======  ======  ====  =====  ====  ====  =====
Netlist  Corner  DC    HD3    Loop  Step  Total
=======  ======  ====  =====  ====  ====  =====
schem.   tt_27   1.4   13.0   0.6   10.8  25.8
schem.   ss_125  0.9   14.7   0.7   11.0  27.3
schem.   ff_m40  1.7   19.0   0.8   12.0  33.5
schem.   ss_m40  2.3   16.9   0.9   13.2  33.3
extr.    tt_27   4.5   44.1   1.5   29.8  79.8
extr.    ss_125  3.2   36.2   1.6   30.9  71.8
extr.    ff_m40  3.9   38.6   1.7   24.1  68.3
extr.    ss_m40  2.3   33.7   2.6   25.6  64.2
=======  ======  ====  =====  ====  ====  =====

The schematic set took 126.0 s and the extracted set 284.8 s with the netlist
writing. The tests (tests/test_gm_stage_schematic.py,
tests/test_gm_stage_bench.py, tests/test_gm_stage_compare.py and
tests/test_gm_stage_layout.py) hold one short ngspice run, the loop bench's
two sweeps on a loop of ideal elements whose loop gain is known.
