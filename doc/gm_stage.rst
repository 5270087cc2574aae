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

The input pair (M1a, M1b) is a PMOS pair of 0.25 µm gates whose n-well is
tied to its common source, fed by a single PMOS tail (M0) without a cascode. Its drain currents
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
cascode so that it sees the drain voltage of its mirror. The CMFB tails MCTa
and MCTb mirror MB7, whose cascode MB7c is a device of the CMFB pair's size
with its gate on vcm. MB7 therefore sits at the drain voltage of the tails
(ca and cb) and follows it when vcm moves, so the tail current holds against
vcm without a cascode in the tails, whose drains stand only 0.21 to 0.30 V
above vss.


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
M1a     pair         PMOS  11      0.25  4   2.75    65    fa      vinp    tail    tail
M1b     pair         PMOS  11      0.25  4   2.75    65    fb      vinn    tail    tail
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
MB7c    bias         NMOS  7.24    1     1   7.24    5     vbt     vcm     xt      vss
MB7     bias         NMOS  2.01    1     1   2.01    5     xt      vbt     vss     vss
MB8c    bias         NMOS  3.815   0.5   1   3.815   5     vbs     vbnc    x8      vss
MB8     bias         NMOS  1.78    1     1   1.78    5     x8      vbn     vss     vss
MB9c    bias         PMOS  5.38    0.25  1   5.38    5     vbs     vbpc    xp      vdda
MB9     bias         PMOS  4.425   1     1   4.425   5     xp      vbs     vdda    vdda
MB5     bias         NMOS  1       0.13  1   1       15    vbnc    vbnc    vss     vss
MB11    bias         PMOS  1       0.25  1   1       15    vbpc    vbpc    vdda    vdda
MB4     bias         PMOS  14.16   1     3   4.72    15    vbnc    ibias   vdda    vdda
MB10c   bias         NMOS  11.445  0.5   3   3.815   15    vbpc    vbnc    x10     vss
MB10    bias         NMOS  5.34    1     3   1.78    15    x10     vbn     vss     vss
======  ===========  ====  ======  ====  ==  ======  ====  ======  ======  ======  ====

The pair cell takes its fingers in groups of four and needs fingers of at
least 1.5 µm, so the sizing code splits the 5 µA of each CMFB device into four
fingers of 1.25 µA, and it refuses a pair device that breaks either rule. Pair
fingers are rounded to 0.01 µm. The pair cell sets its three Metal2 straps
at one pitch on the 5 nm grid, each as wide as the space rules allow for its
width and run, so a strap wider than 0.39 µm keeps 0.24 µm from the next
(Mn.e). Both pair cells at these sizes pass DRC, LVS and parasitic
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
of 8.61 µm in place of eight of 5.38 µm, the NMOS cascodes M4a and M4b in
four of 7.63 µm in place of eight of 3.815 µm, and the vbpc leg cascode MB10c
in two of 5.725 µm in place of three. The grid moves M5 from 43.04 µm to
43.05 µm and MB10c from 11.445 µm to 11.45 µm. MB7c takes one finger of
7.24 µm, where the CMFB pair cells draw each of their devices in four fingers
of 1.81 µm, so at ss_m40 MB7 stands 18 mV above the tails' drains and the
tails carry 9.89 µA. MD1c, MD2c and MB1c (10.76 µm) need two fingers in any
case, and every other such device already has one. The sizing choices can
hold a device in its unit fingers, and none is held. M4a, M4b and MB10c were
held while MB7 was a plain diode, because merged they moved the free output
common mode at ss_m40 from −9.96 mV to −10.4 mV, past the sizing code's
10 mV limit. With MB7c they move it by at most 0.6 mV at any corner
(``make sizing`` with and without the three held, section 5).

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
tt_27   0.6069  0.6039  −0.5   305.0   305.5   +0.2   0.575   0.548   −4.7
ss_125  0.5182  0.5099  −1.6   305.0   305.1   +0.0   0.436   0.414   −5.0
ff_m40  0.6891  0.6934  +0.6   305.0   306.3   +0.4   0.720   0.678   −5.7
ss_m40  0.6773  0.6679  −1.4   305.0   304.9   −0.0   0.673   0.625   −7.1
======  ======  ======  =====  ======  ======  =====  ======  ======  =====

Every figure agrees with the record within its limit at every corner. The
bench Gm and supply current also agree with the sizing code's own stage check
(the record's simulated figures) to four digits. Gm lies within 0.5 to
0.7 mS at every corner, and the sizing code now checks the range at all four
corners.

The other DC figures are given in the following table. The sampled
common-mode error is the largest magnitude of (voutp + voutn)/2 − vcm at the
sample instants of the HD3 bench, where every window starts from vcm.

======  ==========  ==========  ===========  ============  ============
Corner  CM error    CM error    Rout, each   Rout,         Supply,
        free (mV)   sampled     output (kΩ)  differential  outputs held
                    (mV)                     (kΩ)          (µA)
======  ==========  ==========  ===========  ============  ============
tt_27   +4.194      1.58        1449         2898          307.8
ss_125  +1.132      0.43        1380         2759          305.5
ff_m40  +7.449      3.56        1336         2672          311.4
ss_m40  −0.565      0.25        1333         2666          304.5
======  ==========  ==========  ===========  ============  ============

The output resistance stays above the 500 kΩ target and the free common-mode
error within the sizing code's 10 mV at every corner. The CMFB tails now
carry 9.89 to 10.03 µA (stage check, outputs held), where MB7 as a plain
diode left them at 8.72 to 9.72 µA and the error at ss_m40 at −9.996 mV in
the earlier record. The
rest of the error comes from the tail M0, whose drain stands lower than that
of its reference and which carries 2.6 % more than 130 µA at ff_m40.

The input pair was moved from 0.5 µm to 0.25 µm gates for Gm at ss_125. At
one current density the pair's gm/Id spreads 1.37 times from ss_125 to
ff_m40 at 0.5 µm and 1.33 times at 0.25 µm (sizing tables), and the stage
adds about 2 % at ss_125, where the pair bench of the record reads 1.6 %
above the stage. The attempts are given in the following table, each the
stage check of ``make sizing`` with the sizing choices named (pair length,
pair gm/Id at ff_m40, the tail family's gm/Id at ss_m40), 65 µA per pair
side and ibias = 10 µA.

=======  ====================================  ===============================  =================  ======================
Attempt  Change                                Gm, tt / ss_125 / ff_m40 /       Supply (µA)        Result
                                               ss_m40 (mS)
=======  ====================================  ===============================  =================  ======================
0        before: pair 0.5 µm, gm/Id 10.6       0.5877 / 0.4875 / 0.6835 /       304.5 / 304.2 /    ss_125 2.5 % under
                                               0.6621                           305.5 / 302.3      0.5 mS
1        pair deeper in weak inversion at the  0.6092 / 0.5052 / 0.7090 /       304.5 / 304.2 /    ff_m40 1.3 % over
         same current, gm/Id 11.0              0.6875                           305.5 / 302.3      0.7 mS
2        pair at 0.25 µm, gm/Id 10.6           0.6038 / 0.5096 / 0.6933 /       304.5 / 304.2 /    free common mode
                                               0.6678                           305.5 / 302.3      −11.71 mV at ss_m40
3        as 2, tail family gm/Id 15            0.6035 / 0.5101 / 0.6928 /       304.4 / 304.1 /    −11.40 mV at ss_m40
                                               0.6683                           305.5 / 302.2
4        as 2, tail family gm/Id 17            0.6034 / 0.5105 / 0.6925 /       304.4 / 304.1 /    −11.23 mV at ss_m40
                                               0.6686                           305.5 / 302.2
5        as 3, pair gm/Id 10.0                 0.5702 / 0.4822 / 0.6540 /       304.4 / 304.1 /    ss_125 3.6 % under
                                               0.6288                           305.5 / 302.2      0.5 mS
6        as 2, CMFB tail reference under MB7c  0.6035 / 0.5094 / 0.6930 /       305.3 / 304.8 /    met, common mode
                                               0.6675                           306.1 / 304.6      within 7.8 mV
7        as 6, M4a, M4b and MB10c merged       0.6039 / 0.5099 / 0.6934 /       305.5 / 305.1 /    met, common mode
         (the record)                          0.6679                           306.3 / 304.9      within 7.5 mV
=======  ====================================  ===============================  =================  ======================

Attempt 1 raises Gm at ss_125 by 3.6 %, but ff_m40 gains 3.7 % with it, so
the range cannot hold both ends at 0.5 µm, and the current comes in 5 µA
steps of the sink mirror. Attempts 2 to 5 place Gm inside the range with the
shorter pair, but the plain-diode CMFB tail reference left the free common
mode at ss_m40 past the sizing code's 10 mV. More tail headroom (attempts 3
and 4) moves it by less than 0.5 mV, so the error is the tails' own current
and not that of M0. The CMFB tail reference under MB7c (attempt 6) brings it
to −0.19 mV at ss_m40, and in attempt 7 the cascodes that had been held in
unit fingers for that error are merged as well.

6  Harmonic distortion
----------------------

The transient HD3 is the second simulation of the sizing code's HD3, which
it takes from DC transfer curves. Both are given in the following table, in
percent at 80 mV peak differential.

======  ==========  ===========  ===========  =========  =========  =======
Corner  Pair bench  Stage curve  Stage curve  Transient  Transient  Gap to
        (record)    (record)     (bench)      raw        corrected  record
======  ==========  ===========  ===========  =========  =========  =======
tt_27   0.575       0.570        0.570        0.545      0.548      −4.7
ss_125  0.436       0.429        0.429        0.412      0.414      −5.0
ff_m40  0.720       0.713        0.713        0.675      0.678      −5.7
ss_m40  0.673       0.660        0.660        0.622      0.625      −7.1
======  ==========  ===========  ===========  =========  =========  =======

The transient reads 3.5 to 5.3 % below the stage's DC curve and 4.7 to 7.1 %
below the record's prediction at every corner, well within the 20 % limit.
The worst corner is ff_m40 in both methods, with 0.68 % against the block's
2 % THD row. The pair at 0.25 µm gives 3 to 13 % more HD3 than it did at
0.5 µm (0.635 % at ff_m40 before).


7  CMFB loop
------------

The CMFB loop gain with Cs on each output is given in the following table
for the schematic and the extracted cell.

======  ========  =========  =========  ======  =========
Corner  DC gain   Crossover  Crossover  Phase   Phase
        (dB)      schematic  extracted  margin  margin
                  (MHz)      (MHz)      schem.  extracted
======  ========  =========  =========  ======  =========
tt_27   52.8      30.8       29.1       70.0°   68.0°
ss_125  49.6      21.3       20.3       74.3°   72.4°
ff_m40  54.5      41.7       39.2       65.2°   63.2°
ss_m40  53.4      34.8       33.0       70.2°   68.0°
======  ========  =========  =========  ======  =========

The least margin is 63.2° at ff_m40 on the extracted cell, above the 45°
that such a loop is held to, at every corner. Cs is the lightest load of
normal operation. In slots 0 and 2 the outputs carry 2 Cs, and only in the
break-before-make gaps of at most 100 ps do they carry less than Cs.

The extracted margins are 1.8 to 2.2° below the schematic's. In the
extraction before this layout they were 4.4 to 5.4° below (63.3°, 68.1°,
58.3° and 64.1° in the same order), because the channel packed the csense
track beside the xn track and the two held 15.4 fF. csense carries the
common-mode signal, and xn is the fold reference of both boost amplifiers,
so that coupling was a second path around the loop. The loop bench at tt_27
had shown the loss on copies of that extraction with the couplings
exchanged. The layout now runs csense and vcmfb each on the far side of a
power row and ca and cb between vcmfb and the fold nodes, and it refuses a
channel in which one of these four CMFB nodes shares a row with a bias line
(ibias, vbn, vbnc, vbpc, vbs, vbt, xn) or runs in the row beside one
(section 10). csense and xn now share 0.11 fF, and the CMFB nodes couple
mostly to vdda and vss.

The margin was 40.5° at ff_m40 in the first sizing, where the CMFB sources
M7a and M7b and the diodes MD1 and MD2 had 1 µm gates. The diode node vcmfb
then carried the gate capacitance of six 4.4 µm fingers of 1 µm per side and
set a non-dominant pole near the crossover. The sizing draws these devices at
0.5 µm (family source_cmfb), which halves their gate area and moves that pole
out, and the margin rose by 25° at ff_m40.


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
tt_27   1.44       2.24       18.8       20.3       10.081
ss_125  0.28       0.29       19.2       18.7       10.165
ff_m40  5.18       6.66       15.6       16.4       10.111
ss_m40  1.07       1.72       15.7       17.8       9.994
======  =========  =========  =========  =========  ==========

The final change lies within 1.7 % of the step at every corner, inside the
bench's 5 % tracking limit, and it is the same on both netlists and equal to
the DC bench's at both levels of vcm. Before the CMFB tail reference had its
cascode it was 10.434 to 10.581 mV: the tails' drains follow vcm, and with
MB7 as a diode at 0.36 to 0.44 V the tail current, and with it the
common-mode error, rose with vcm. MB7 now sits at the tails' drain voltage
through MB7c, so the tail current holds. The remaining 0.8 to 1.7 % comes
from the rest of the stage, the branch currents and the CMFB pair's own
drain voltages.

At ff_m40 the extracted cell overshoots by 6.7 % and settles to 1 % in
16.4 ns, where the extraction before this layout overshot by 8.0 % and took
22.5 ns. As a hand check, a loop of two poles with the extracted margin of
63.2° has a damping ratio of 0.665 and overshoots by 6.1 % in closed loop,
and the margins of the other corners (68.0°, 72.4° and 68.0°) give 2.6, 0.4
and 2.6 % against the 2.2, 0.3 and 1.7 % of the bench. The settling time is
read where the response last leaves the band, so a response whose overshoot
is near 1 % can move it by several nanoseconds, and it carries no limit.


9  Noise budget
---------------

Cs is four units of 14.09 µm cap_cmim. The noise of one differential output
sample is the integration term of equation 3.8 of the thesis "Reduced Area
Discrete-Time Down-Sampling Filter Embedded With Windowed Integration
Samplers" (Section III.C) for each side, with the stage's simulated noise
factor F, together with the reset and split terms kT/(2C) per side and the
reset charge of the readout node and of the receiver's load, kT·(Cro + C_L)
per side, shared with 2C. C is one capacitor as drawn, the array group with
the far terminals of its integration, share and reset switches. A share
keeps the charge, so it scales the signal and every one of these terms by
the same share gain, and the receiver's own kT/C_L, taken when strobe falls,
is added on the readout node. The receiver's load C_L is 0.5 pF per side,
the largest that the block drives.

``make sizing`` sizes the stage, builds the capacitor array, the three
switch pairs and the gm-stage from that record, extracts them with
``signoff extract`` and measures the drawn capacitances with ``python -m
havsampler.measure.node_capacitance`` before it adds the budget to the
record. Each switch pair is simulated open at 1 MHz with one terminal
driven and the other at AC ground (benches/switch_cap.cir), so the figure
holds its junctions, overlaps and wiring. Each switch counts with its larger
terminal on the readout node or the gm output and its smaller one on the
capacitor, so the budget holds whichever way the top joins it. The readout
node Cro holds three share switches and the readout reset switch, and Cp
holds the gm-stage output and three integration switches. The gm-stage
output is simulated with both outputs held at vcm and driven in opposite
phase at 10 MHz (benches/gm_stage_cap.cir), and the array group with the
other groups at AC ground. The wiring of the top, which is not built yet, is
in neither figure. The drawn capacitances of one side are given in the
following table, in fF.

======  =======  =========  ======  ======  ======  ===========  =====  =====  ======  ======
Corner  Array    Switches   C       Cro     Gm      Integration  Cp     Cp/Cs  Closed  Share
        group    of the                     output  switches            (%)    share   gain
                 capacitor                                                     switch
======  =======  =========  ======  ======  ======  ===========  =====  =====  ======  ======
tt_27   1260.2   342.3      1602.5  837.8   145.7   63.3         208.9  16.58  947.0   0.5477
ss_125  1379.3   348.5      1727.8  857.9   153.4   65.1         218.5  15.84  918.5   0.5743
ff_m40  1141.1   337.9      1479.0  823.1   143.5   61.9         205.4  18.00  1004.8  0.5147
ss_m40  1379.3   344.7      1724.0  845.9   143.3   64.1         207.4  15.03  828.8   0.5861
======  =======  =========  ======  ======  ======  ===========  =====  =====  ======  ======

The share gain comes from a transient share on the extracted switches
(benches/share_gain.cir). Cs1 and Cov of each side, capacitors of the
array group's value, start 50 mV above vcm on the P side and 50 mV below on
the N side, S4 and S6 close while S5 and S10 stay open, and the differential
readout voltage 2 ns later over the differential start is the gain. It is
0.51 to 0.59, where 2C/(2C + Cro + C_L) of the open switches alone gives
0.69 to 0.72, because the channels of the two closed share switches join the
node (the closed-switch column, simulated with both terminals driven
together, benches/switch_cap_on.cir). Their charge is set by the node
voltage and starts from a known value, so they add no reset noise and leave
the sampler's SNR alone. They lower the signal on the readout node, against
which the receiver's kT/C_L then counts for more.

Three second methods run at tt_27 and stop the command when they disagree
beyond their limits. The results are given in the following table.

===============  ==========  =============================================  ===========  =======  =====
Figure           Value       Second method                                  Its value    Gap      Limit
===============  ==========  =============================================  ===========  =======  =====
Readout node     837.8 fF    hand sum of junctions, overlaps and wiring     746.8 fF     −10.9 %  25 %
Gm-stage output  145.7 fF    current on a rising and a falling 20 mV ramp   142.4 fF     −2.3 %   10 %
Share gain       0.5477      charge balance of the AC capacitances          0.5650       +3.2 %   5 %
===============  ==========  =============================================  ===========  =======  =====

The hand sum takes each drain and source on the node with the area and
perimeter of the extraction, the bottom and sidewall junction capacitance
of the kit's PSP parameters at 0.6 V of reverse bias (0.825 and 0.857 of
their zero-bias values in the NMOS, 0.812 and 0.926 in the PMOS), the gate
overlap of each such device as its width times the overlap length over the
overlap oxide, and every extracted capacitor on the node. The share switch
gives 65.3 fF of junction, 96.4 fF of overlap and 52.8 fF of wiring at its
larger terminal, and the reset switch 36.9, 36.1 and 30.4 fF. The sum leaves
out the gate fringe and the junction along the gate edge, so it reads 11 %
low. The ramp holds both outputs on a triangle of 20 mV in 20 ns each way and
reads the output current where both ramps pass the same voltage, so the
output conductance cancels in the difference. The charge balance takes the
charge of Cs1 and Cov with the capacitor side of their share switches onto
2C, both closed share switches, the open S5 and S10 and C_L.

The budget with the stage check's Gm and noise factor is given in the
following table, with the noise and signal on the readout node for 80 mV
peak differential at the input.

======  ====  ======  ===========  =====  =======  =====  ======  ======  ========  =======
Corner  F     Share   Integration  Reset  Readout  Total  Signal  SNR     Receiver  SNR with
              gain    (µV)         (µV)   (µV)     (µV)   (mV)    (dB)    (µV)      receiver
                                                                                    (dB)
======  ====  ======  ===========  =====  =======  =====  ======  ======  ========  =======
tt_27   4.06  0.5477  59.7         27.8   18.0     68.3   33.02   50.68   128.7     44.09
ss_125  3.71  0.5743  58.7         32.4   20.3     70.1   27.12   48.74   148.3     41.36
ff_m40  4.30  0.5147  59.0         24.0   16.1     65.7   38.61   52.37   113.5     46.37
ss_m40  4.45  0.5861  57.6         25.3   15.8     64.9   36.33   51.96   113.5     45.87
======  ====  ======  ===========  =====  =======  =====  ======  ======  ========  =======

The sampler's SNR is 48.74 dB at worst (ss_125) and 50.68 dB at tt_27.
The earlier budget, with a readout node of 70 fF, no receiver load and the
array's units alone, gave 48.73 and 50.70 dB on the record with the input
pair at 0.5 µm, and it scaled the signal by its share with 70 fF while it
left the noise on 2 Cs. The terms above on that record's Gm and noise factor
give 48.36 and 50.45 dB with the drawn capacitances, so they cost 0.5 to
0.6 dB, and the larger Gm of the shorter pair wins 0.2 to 0.4 dB back. The
receiver's kT/C_L is the largest term once it is counted, and with it the
SNR is 41.36 to 46.37 dB.

The unit Cs still meets the budget. Four units are the fewest whose array
capacitance alone keeps the integrated swing (74.3 mV at cap_bcs against the
120 mV that may be used) and the leak (0.278 % against 0.7 %), and the
switches only lower both. The SNR falls slowly as units are added, so no
other count gives more within those limits. The record's trade table holds
the drawn switches and readout node at tt_27 and gives 51.13, 50.97, 50.82,
50.68, 50.54 and 50.40 dB for one to six units, where two units would swing
148.7 mV.

Cp is 205 to 219 fF per side, 15.0 to 18.0 % of the array group, against the
5 % that it is held to. The gm-stage output holds 143 to 153 fF of it: the
drains and overlaps of M4 and M5, the gates of the CMFB pair devices that
sense the output (27 fF on the schematic) and 40 fF of wiring, of which
27 fF run to the vdda and vss rows beside the output track. The three
integration switches add 62 to 65 fF. Six units would still leave 11.1 % at
tt_27 (trade table), and the output devices alone take more than 5 % of four
units, so neither Cs nor the switches can meet the limit with this stage.
``make sizing`` prints the figure as a MISS line.

The DC bench of section 4 takes the same budget with its own Gm and noise
factor, and the SNR columns of sections 5 and 11 come from it. On the
extracted cell the noise factor at 200 MHz reads 6.6 to 7.2 % lower (3.81
against 4.10 at tt_27) and the SNR 0.2 dB higher. The wiring capacitance
changes the stage's transfer at that frequency, and the cause was not studied
further.


10  Layout
----------

The layout is drawn by ``python -m havsampler.cells gm_stage`` from the same
sizing record as the schematic, and its netlist is the schematic itself, so
LVS compares the drawing with the record. It measures 161.08 µm by 40.56 µm
(6533 µm²) inside a 1 µm ptap ring on vss. Two rows face a routing channel
between them. The PMOS devices stand in the upper row in four n-well islands,
each in its own ntap ring: two on vdda and one each on sa and sb, the tails of
the regulation amplifiers, whose PMOS pairs have their bulk on their common
source. The input pair cell (differential_pair_input) stands on the axis in
its ring on tail. The NMOS devices and the two CMFB pair cells
(differential_pair_cmfb) stand in the lower row.

Every device other than the pairs is one instance of the transistor primitive:
the record's fingers in one diffusion, the gates joined by a poly bar and a
Metal1 strap below it, and the sources and drains on two Metal2 straps over
the diffusion, set apart as in the pair cells. The tail M0 is drawn as two
halves of 13 fingers, one in each half of the row. The halves of the block are
mirror images about the input pair's axis. Side a stands on the left, and each
CMFB pair stands in the half whose output it does not sense, so the wiring of
voutp stays in the right half and that of voutn in the left.

Each terminal reaches the channel by its own vertical line, on Metal3 from
the upper row and on Metal5 from the lower row, and every net has a Metal4
track in the channel. vdda and vss have 1 µm tracks and voutn and voutp share
the row between them. csense runs above the vdda row at the top of the
channel, vcmfb below the vss row, and ca and cb share the row below vcmfb,
above the row of fa and fb. The other nets share the rows below, left to
right. The generator refuses a channel in which csense, vcmfb, ca or cb
shares a row with a bias line (ibias, vbn, vbnc, vbpc, vbs, vbt, xn) or runs
in the row beside one. The ports are labelled on Metal5 at the upper edge,
the edge that faces the switch row, and the two outputs and the two inputs
stand at mirrored positions. A port whose track holds no lane clear of the
lower row's Metal5 lines grows its track outwards, by at most 20 µm, to the
nearest clear lane, as vinp and vinn do by 0.57 µm. The layout's figures are
given in the following table.

=================================  ==========
Quantity                           Value
=================================  ==========
Area                               6533 µm²
Fingers of the record              168
Extracted device instances         174
Channel rows                       21
=================================  ==========

MB7c stands beside MB7 in the left half of the lower row, and the channel
holds one row more than before, so the block is 3.33 µm taller and 2.50 µm
narrower than the
drawing of the earlier record (6088 µm², 182 instances) and 7 % larger.

The extraction writes one device per finger, and the six instances beyond the
fingers are the end dummies of the three pair cells. The instances are
divided as in the following table.

==========================================================  =========
Devices                                                     Instances
==========================================================  =========
Seven mirrors in unit fingers (section 3)                   105
Pair cells, 24 fingers and 6 end dummies                    30
Every other device, M5a and M5b in 5 fingers each, M4a and  39
M4b in 4, MB10c in 2, MB7c in 1
Total                                                       174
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
tt_27   0.6039  0.6039  0.00   305.5   305.5   0.00   0.548   0.561   +2.3
ss_125  0.5099  0.5099  0.00   305.1   305.1   0.00   0.414   0.427   +3.1
ff_m40  0.6934  0.6934  0.00   306.3   306.3   0.00   0.678   0.696   +2.6
ss_m40  0.6679  0.6679  0.00   304.9   304.9   0.00   0.625   0.636   +1.6
======  ======  ======  =====  ======  ======  =====  ======  ======  =====

Every figure agrees within its limit at every corner. The DC figures (Gm,
supply current, common-mode error and output resistance) agree to the last
printed digit, because capacitance does not enter a DC solution and the
extracted fingers have the record's width and length. The extracted HD3 is
1.6 to 3.1 % higher and the extracted fundamental 2.9 % lower at tt_27
(70.5 mV against 72.6 mV), because the wiring and junction capacitance of
each output adds to Cs. The extracted wiring capacitance of each output, summed over
every capacitor of the extraction on that net, is given in the following
table. It is part of Cp of the filter (section 9).

=======  ===========
Net      Wiring (fF)
=======  ===========
voutp    39.99
voutn    39.32
fa       26.73
fb       26.73
vinp     8.85
vinn     5.42
=======  ===========

The two outputs differ by 1.7 %. vinp carries more than vinn because the
input pair cell takes its side A gates from the strap above the row, so the
landing of vinp crosses the whole row on its way to the channel.


12  Figures off target
----------------------

Cp, the gm output node with the three integration switches, is 15.0 to
18.0 % of Cs against the 5 % that it is held to (section 9), and no unit
count or switch size within the other limits meets it with this stage. The
extracted gm-stage holds 174 device instances against its share of 72 in the
instance budget (section 10). Every other figure of sections 5 to 11 meets
its target or has none. Gm lies within 0.5 to 0.7 mS at every corner
(0.5099 mS at ss_125), and the output common mode follows a step of vcm
within 1.7 % (section 8).


13  Reproduction
----------------

The record comes from ``make sizing``, run from the project root with
``PDK_ROOT`` set. It runs the following commands: the sizing, the cells that
the budget reads, their extraction by signoff, the measurement of the drawn
capacitances and the budget, which it adds to the record. The last command
exits with 1 when Cp passes 5 % of Cs (a MISS line, which the make target
accepts) and with 2 when the budget cannot be made. ``make sizing-case``
copies the record and the node figures to tests/cases/gm_stage/record.json
and tests/cases/node_capacitance/nodes.json, the copies that the tests read.
The whole sequence took 39 s on this machine.

::

    build/venv/bin/python -m havsampler.sizing --folder build/sizing
    build/venv/bin/python -m havsampler.cells --out build cap_array_filter \
        switch_pair_share switch_pair_reset switch_pair_integrate gm_stage
    signoff extract signoff/sampler.toml cap_array_filter switch_pair_share \
        switch_pair_reset switch_pair_integrate gm_stage
    build/venv/bin/python -m havsampler.measure.node_capacitance \
        --extracted build/extracted --record build/sizing/record.json \
        --folder build/sizing/nodes --json build/sizing/nodes.json
    build/venv/bin/python -m havsampler.sizing --folder build/sizing \
        --budget build/sizing/nodes.json

The schematic is written by the following command, with the two pair
subcircuits ahead of the gm_stage subcircuit, and it refuses a record as
section 3 describes.

::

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
cores, one bench run at a time with up to two other jobs beside it) are given
in the following table, in seconds.

=======  ======  ====  =====  ====  ====  =====
Netlist  Corner  DC    HD3    Loop  Step  Total
=======  ======  ====  =====  ====  ====  =====
schem.   tt_27   0.9   11.8   0.6   8.8   22.2
schem.   ss_125  0.9   11.7   0.4   8.4   21.4
schem.   ff_m40  1.0   12.2   0.6   8.8   22.7
schem.   ss_m40  1.4   14.3   1.3   10.5  27.5
extr.    tt_27   2.1   31.0   1.5   21.7  56.4
extr.    ss_125  2.1   31.4   1.1   21.1  55.8
extr.    ff_m40  2.4   31.5   1.7   22.3  57.9
extr.    ss_m40  2.7   33.8   1.8   24.1  62.4
=======  ======  ====  =====  ====  ====  =====

The schematic set took 94.2 s and the extracted set 233.0 s with the netlist
writing. The tests (tests/test_gm_stage_schematic.py,
tests/test_gm_stage_bench.py, tests/test_gm_stage_compare.py,
tests/test_gm_stage_layout.py, tests/test_sizing_budget.py and
tests/test_node_capacitance.py) hold two short ngspice runs: the loop
bench's two sweeps on a loop of ideal elements whose loop gain is known, and
a share of the schematic switches whose gain is set against the charge
balance of their simulated capacitances.
