.. ----------------------------------------------------------------------------
.. design_review.rst    findings of the plan review and their status
.. ----------------------------------------------------------------------------

=============
Design review
=============

The sampler integrates the output current of a folded-cascode gm-stage on
three MIM capacitors per side in 2 ns windows, and shares them so that each
output at 250 MHz carries the sinc² down-by-2 weights 1:2:1. Its plan, the
architecture, was examined once before design work for failures in normal
operation, at limits and mode changes, and against the budgets. Every finding
came with a failing case worked in numbers, and the plan was changed to remove
it without easing any requirement. This document keeps each finding beside the
test or run that will show the fix, together with the status of that test in
the project.


1  Findings of the plan review
------------------------------

The nine findings of the plan review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 15 22 7 22 15 14

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The simulation and CI budget does not close.
     - The 48 planned runs of 0.4 µs at 300 s/µs need 96 CPU-minutes, and
       the CI run passes 60 minutes once build, pytest, DRC, LVS and the fault
       copies are added.
     - high
     - A run inventory in the budget section. The alias bench becomes one
       continuous record of about 0.2 µs (three superposed stopband tones,
       K = 8 segments of 16 ns, DC gain from a step in the same record), and
       every bench carries ``minutes``.
     - The timed whole signoff run in CI, and the run inventory kept with
       each layout issue.
     - Not built yet. The benches (budget in the architecture, section 9)
       and the timed whole signoff run in CI do not exist.
   * - R2
     - The cost per simulated µs is set too low.
     - About 300 devices at 1.1 to 1.4 s per device and µs cost 350 to
       450 s/µs rather than 300. At 350 s/µs the 48 runs take about
       61 minutes before DRC.
     - high
     - The rate is measured on a stand-in of the planned size before bench
       lengths are fixed, and the budget uses that rate plus 20 %. The clock
       generator is kept lean and extraction stays at ``c``.
     - A timed run of a stand-in of the block, repeated on the first
       extracted block.
     - Covered by ``make cost`` (in CI), which times 100 ns of a stand-in
       (extracted clock generator, 18 drivers, ten switch pairs, capacitor
       array and gm-stage) on one thread at tt. It runs at 1124 s/µs at a
       10 ps print step and 430 s/µs at 50 ps (``make cost-steps``,
       doc/clock_generator.rst, section 13), within the 458 s/µs that the
       500 s/µs budget leaves after 6 minutes of the rest of CI, for 43 CI
       minutes on 2 cores. In a run of .ci/run on a clean clone it ran at
       506 s/µs, so the miss stays listed as
       ``miss:budget:simulation_rate``. The first extracted block does not
       exist yet.
   * - R3
     - A reset of half a slot leaves a residue that no budget holds.
     - A 515 Ω transmission gate on 1.2 pF keeps r = 0.27 after 0.8 ns of
       reset. Droop at 10 MHz reaches 0.52 dB at ss against the 0.5 dB row,
       and the 80 MHz response is 3.9 dB below the model, while the nulls
       stay in place.
     - high
     - Share for 0.5 ns and reset for the rest of the slot. Reset switches
       are sized for r ≤ 0.02 at ss, −40 °C with their junction capacitance
       in the symmetric budget, or the reset is made differential. The
       reference model carries r, and the passband bench checks output memory
       with a step.
     - ``passband.droop_db`` and ``passband.model_error_db`` at three
       corners, the step check, and the ss, −40 °C crossing run.
     - Switch sizing covered for the revised phases (finding R13).
       ``make figures`` runs ``python -m havsampler.measure.switch_ron`` in CI
       on the schematic and on signoff's extraction of switch_pair_reset
       (60/60 µm, L = 0.25 µm, two 30 µm fingers), which leaves
       r = 0.0045 (schematic) and 0.0051 (extracted) on 1319 fF after 0.7 ns
       at ss, −40 °C, and fails above 0.02. The passband bench with its step
       check and the ss, −40 °C crossing run are not built yet.
   * - R4
     - The square law reads the THD budget 1.5 to 1.8 times low.
     - A PSP PMOS pair at gm/Id ≈ 13.9 and 45 µA per side gives HD3 of
       1.43 % at tt and 1.87 % at ff, −40 °C for 80 mV peak, which leaves
       0.13 % of the 2 % row.
     - medium
     - The pair is sized for gm/Id ≤ 11 at ff, −40 °C from simulated HD3,
       with a tail of about 115 µA and about 280 µA in all. There is no tail
       cascode, and the n-well is tied to the source or the input common mode
       is lowered.
     - The simulated HD3 per corner in the sizing record, compared once with
       a transient THD run, and ``large_signal.thd_pct`` at three corners.
     - Sizing covered. ``make sizing`` (in CI) takes HD3 from simulated DC
       transfer curves of the pair at four corners and holds the pair at
       gm/Id 10.6 at ff, −40 °C (HD3 0.68 % at 80 mV peak). ``make
       gm-stage`` (in CI) compares it with a coherent transient at 9.9 MHz
       into Cs, which reads 0.501, 0.365, 0.635 and 0.609 % at tt, ss, ff
       and ss, −40 °C against 0.528, 0.386, 0.677 and 0.652 % predicted,
       within the 20 % allowed. ``make gm-stage-extracted`` (in CI) runs the
       same transient on the extracted gm-stage and reads 0.515, 0.378,
       0.654 and 0.620 %. The large_signal bench of the block is not built
       yet.
   * - R5
     - The kT/C budget leaves out the reset and split terms.
     - The reset of Cs1 and Cov and the split of Cov add 58.7 µV
       differential at 1.2 pF, more than the 51 µV total of the plan. The
       full sum is about 100 µV, so the SNR is about 55 dB instead of 61 dB.
     - medium
     - The sizing code adds integration noise with the gm-stage noise
       factor, the reset and split terms and the readout reset, and picks Cs
       from that sum and the swing limit.
     - A unit test of the noise sum against hand values, and one transient
       noise run (trnoise, outside CI) compared with it.
     - Noise sum covered. ``make sizing`` (in CI) sums the terms with the
       noise factor simulated at each corner on the capacitances of
       signoff's extraction of the array, the switch pairs and the gm-stage,
       with the receiver's 0.5 pF load, and keeps Cs = 1.2 pF from four
       units. It gives 50.68 dB at tt and 48.74 dB at ss, 125 °C for 80 mV
       peak, below the plan's 55 dB, because the integration term of each
       side adds at the differential output and the simulated noise factor
       is 3.7 to 4.4, and 44.09 and 41.36 dB with the receiver's own kT/C_L
       (gm-stage datasheet, section 9). tests/test_sizing_noise.py compares
       the sum with hand values (64.4 µV for kT/C at 1 pF and 27 °C). The
       transient noise run is not built yet.
   * - R6
     - Exchanged clock phases can pass both checks.
     - Exchanging share1 with reset1 kills a path, so its rejection is 0/0
       and the bench stops with an error that signoff does not count. The
       kit's cell models have zero delays, so a clock generator without its
       non-overlap chains passes the Icarus run.
     - medium
     - A path more than 3 dB from the model's DC gain prints a failing
       figure. Both int1 with int2 and share1 with reset1 are planted as
       faults, and the Icarus test checks order and the reset state only. A
       clock bench holds every gap above 0 ps and at most 100 ps at three
       corners, and the null frequencies get their own figure.
     - Both phase faults as ``[[fault]]`` entries, the Icarus phase-order
       test and the clock bench row.
     - Partly built. Both phase faults are ``[[fault]]`` entries that the
       Icarus phase-order test catches (``make phase-order``,
       doc/clock_generator.rst). The clock bench of signoff (bench clock)
       measures every gap at the switch gates of the extracted clock
       generator, drivers and switch pairs at tt, ss and ff: the least gap
       is 16.9 ps (ff) and the largest 93.9 ps (ss), within the 100 ps of
       clock_gap_max (doc/clock_generator.rst, section 9). At ss, −40 °C the
       largest gap is 108.2 ps (``make clock-crossings``, section 10). The
       dead-path figure does not exist yet.
   * - R7
     - In the reset state the gm-stage integrates and rails.
     - With rst_n low the counter rests in slot 0 and int1 and intov stay
       closed. At a DC gain of about 300, 1 mV of offset (pair σ ≈ 0.7 mV)
       rails the output, and the first shares after release are marked valid
       by strobe.
     - medium
     - rst_n low decodes to int1, reset1 and reset2 on with both shares off.
       Strobe stays low for the partial first output, and every bench starts
       in this state.
     - The Icarus reset-state test, and the first valid output of each bench
       within the large_signal common-mode limit.
     - Partly built. The clock generator decodes the reset state, and the
       Icarus phase-order test checks it and the withheld strobe of the first
       output (``make phase-order``). The benches do not exist yet.
   * - R8
     - The 50 MHz hand value of the reference model was the 100 MHz value.
     - H(z) runs at the 2 ns window rate, so its gain at 50 MHz is 0.8897
       (−1.015 dB) and not 0.6123. A model fitted to the wrong value puts
       nulls at 125 and 250 MHz and misses a correct circuit by 9.7 dB at
       80 MHz.
     - medium
     - The hand values at 50 MHz and 100 MHz are corrected, with zeros at
       250, 500 and 750 MHz (the architecture, section 4).
     - The reference model's unit tests.
     - Covered. tests/test_model.py (in CI) compares the closed form of
       ``havsampler.model.closed_form`` with 0.8897 (−1.015 dB) at 50 MHz,
       0.6123 at 100 MHz and zeros at 250, 500 and 750 MHz, and the
       charge-flow model with the closed form and the figures of the plan
       (doc/measurement.rst, section 1).
   * - R9
     - The comparison of the short alias form with the long record sits on
       the numerical floor.
     - With 500 kΩ output resistance the true rejection at 252 MHz is about
       68.5 dB, while the floor is held only to 60 dB. Two correct methods can
       then differ by up to 9 dB, and a 0.5 dB comparison shows nothing.
     - medium
     - The methods are compared on the ideal-element deck with planted
       residues (Cs1 = 0.75 Cs for −32.6 dB per path, Cs1 = 1.05 Cs for about
       −49 dB), each within 0.5 dB of the closed form.
     - A pytest case running the ideal-element deck through both methods.
     - Covered on the ideal-element deck. tests/test_ideal_deck.py (in CI)
       and ``make method`` give, at 252 MHz for the Cs1 and Cs2 paths,
       −32.64 and −33.40 dB by the short form and −32.63 and −33.33 dB by
       the long record against −32.58 and −33.28 dB of the closed form for
       Cs1 = 0.75 Cs, and −48.56 and −47.69 dB, −48.62 and −48.06 dB against
       −48.57 and −48.01 dB for Cs1 = 1.05 Cs. Every path and image
       component of the three short-form tones lies within 0.5 dB, the
       largest gap being 0.42 dB at 248 MHz (doc/measurement.rst, section 6).
       The alias bench on the extracted sampler is not built yet.

The Status entry of each row names the run that covers the finding as far as
it is built. A finding whose run needs the extracted top stays open until the
top exists.


2  Findings of the review of the revised plan
---------------------------------------------

The revised plan (ten switches per side, shares in the high half of clk and
resets in the low half, strobe, the synchronised rst_n and the switch
drivers) was read once more for faults between its parts, and a measured
stand-in of the block set the simulation budget. The six findings are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 15 22 7 22 15 14

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R10
     - A late S6 or strobe moves the weights during the share.
     - Share switches sized on the output time constant (about 0.7 kΩ at tt)
       leave a third of the Cs1–Cov difference when the share ends. S6 and
       strobe 30 ps behind S4 give −39.7 dB at 252 MHz, and a 4 % Ron
       difference between S4 and S6 gives −50.8 dB.
     - high
     - (R_S4 + R_S6)·Cs/2 at most a fifth of the shortest share at
       ss, −40 °C. Strobe falls before any of S4, S5 and S6 opens.
     - The share sizing run, the strobe order in the phase-order test, and
       the strobe_margin row at the switch gates.
     - Share sizing covered. ``python -m havsampler.measure.switch_ron``
       (``make figures`` in CI) gives 118.3 ps by the formula and 144.4 ps
       simulated (154.1 ps on signoff's extraction) for switch_pair_share
       (160/160 µm, eight 20 µm fingers) at the worst level of the swing,
       against 160 ps (doc/switch_sizing.rst, section 5). The phase-order
       test (``make phase-order``, in CI) checks at every falling edge that
       strobe falls before the shares open, in the gate order of a zero-delay
       run. The clock bench of signoff holds the strobe margin at the switch
       gates of the extracted clock generator and drivers above 0 ps
       (clock_strobe_margin, 270.9 ps at ff, 344.3 ps at tt, 431.1 ps at ss).
       The row on the extracted top is not built yet.
   * - R11
     - The dead-path test flags a correct path.
     - Against the ideal closed form a correct path sits 2.4 dB low at tt and
       4.0 dB low at ss, so both paths print 0 dB at ss and alias_rejection
       fails on a correct block.
     - high
     - The expected DC gain is a hand calculation at the corner from the
       sizing record's Gm and the extracted capacitances, with the 3 dB
       window kept.
     - The alias bench's expected-gain calculation and its test.
     - Method built. ``havsampler.measure.alias`` prints 0 dB for a path
       whose DC gain lies more than 3 dB from the hand value of
       ``closed_form.expected_dc_gain`` (Gm, the window and the group,
       readout and load capacitances) or has the wrong sign.
       tests/test_alias.py covers 2.99 and 3.01 dB on each path in both
       directions, and tests/test_ideal_deck.py exchanges share1 and reset1
       on the ideal-element deck, where the Cs1 path reads 0.333 against
       0.792 and the figure is 0 dB. The alias bench on the extracted
       sampler, with the sizing record's Gm and the extracted capacitances,
       is not built yet.
   * - R12
     - The bench resets C_L while reading it.
     - A 1 Ω reset switch on 0.5 pF closing as strobe falls leaves 1.8 % of
       the sample 2 ps later, so the DC gain reads about 35 dB low.
     - medium
     - C_L is reset from 0.3 ns after strobe falls to 0.3 ns before it rises,
       and the sample is read at a fixed instant in between.
     - The output benches of the tone sweeps.
     - Bench writer built and run on the ideal-element deck.
       ``havsampler.measure.tone_bench`` resets C_L from 0.3 ns after strobe
       falls until 0.3 ns before the next rise of clk, reads 0.15 ns after
       the fall and refuses a reading while the reset conducts
       (tests/test_tone_bench.py, with the reset starting 0.13 and 0.17 ns
       after the fall). The output benches on the extracted sampler are not
       built yet.
   * - R13
     - The reset is sized for 0.8 ns, but the allowed duty leaves 0.7 ns.
     - At 55 % duty the low half is 0.9 ns, less two gaps 0.7 ns. A switch
       sized for 0.8 ns leaves r = 0.033, and the first full output after a
       step is 4.1 % short.
     - medium
     - Reset switches sized for r ≤ 0.02 in 0.7 ns at ss, −40 °C, and the
       ss, −40 °C crossing runs at 45 % and 55 % duty.
     - The reset sizing run and the crossing run.
     - Reset sizing covered. ``python -m havsampler.measure.switch_ron``
       (``make figures`` in CI) gives r = 0.0045 for switch_pair_reset
       (60/60 µm, two 30 µm fingers) on 1319 fF after 0.7 ns at
       ss, −40 °C, and 0.0051 on signoff's extraction
       (doc/switch_sizing.rst, section 4). Driven by the extracted clock
       generator and drivers at ss, −40 °C and 55 % duty, S7 and S9 leave
       r = 0.0110 and 0.0134 (``make clock-residue``, doc/clock_generator.rst,
       section 12). The crossing runs of the clock bench at ss, −40 °C and
       45, 50 and 55 % duty give a largest gap of 107.8 to 108.2 ps, over the
       100 ps of clock_gap_max (``make clock-crossings``, section 10).
   * - R14
     - An asynchronous rst_n cuts a share short and strobe marks it valid.
     - rst_n falling 0.3 ns into share1 at tt drops the shares and strobe
       together, and C_L holds 83 % of the output when strobe falls.
     - medium
     - rst_n is sampled at the falling edge of clk and acts through the
       non-overlap stage, so no share is cut short. Assertions and releases
       at eight offsets are tested in Icarus and at transistor level.
     - The phase-order test and the transistor-level reset run.
     - Covered. The clock generator samples rst_n in a latch that closes as
       clk falls and releases it through two stages. The
       phase-order test (``make phase-order``, in CI, at 45, 50 and 55 %
       duty) asserts rst_n at eight offsets in each slot of the frame and
       releases it at eight offsets over one period. ``make clock-protocol``
       (in CI) releases and asserts rst_n at eight offsets on the extracted
       clock generator, drivers and switch pairs at tt, and finds no share cut
       short and no strobe on a cut-short share (doc/clock_generator.rst,
       section 11).
   * - R15
     - The measured simulation cost breaks the CI budget.
     - A stand-in of the block ran at 530 s per simulated µs, and at
       1450 s/µs with 701 extracted device instances, because the extraction
       writes every finger as its own device. The 54 runs then need about
       140 minutes on 2 cores.
     - high
     - At most 500 device instances in the extracted top (widest fingers,
       a lean clock generator, own drivers of a few wide fingers), a 50 ps
       print step and a rate of at most 500 s/µs at tt.
     - The instance count and the timed rate on each extracted top.
     - Partly covered. The switch gates are contacted at both ends, so the
       reset and integration switches use the fewest fingers of at most
       40 µm. The share switch keeps eight 20 µm fingers, because the kit's
       PMOS model loses conductance in wider fingers (doc/switch_sizing.rst,
       section 5). The ten switch pairs (P and N side) extract as 140 devices
       (4 × 8 reset, 3 × 32 share, 3 × 4 integration;
       ``signoff run signoff/sampler.toml``) against the 100 of their share.
       The 18 switch drivers extract as 92 devices (doc/driver.rst) and the
       clock generator held 300 single-finger transistors in 51 kit cells
       (``make clock-count``), so these parts alone reach 532 instances,
       over the 500 of the budget before the gm-stage and the capacitor
       array are counted. The miss is listed as
       ``miss:budget:device_instances``. The clock generator now holds 226
       transistors in 52 kit cells and extracts as 240 devices, 20 over its
       share of 220. The extracted gm-stage holds 174 devices (``signoff run
       signoff/sampler.toml``), one per finger of the sizing record and six
       pair dummies. Its seven mirrors keep unit fingers because each holds a
       bias leg of one finger, and they alone hold 105 (gm-stage datasheet,
       section 10). A stand-in of the block from the extracted cells holds
       694 (``make cost``, doc/simulation_cost.rst), and its rate is listed
       as ``miss:budget:simulation_rate``. The extracted top does not exist
       yet.


3  Findings of the budget reviews
---------------------------------

Two further readings took the measured parts against the budgets of the
architecture (section 9). The first worked from a clean-clone CI run, the
stand-in of ``make cost`` and variants of it side by side. The second read
the revised plan with those figures. Their eight findings, and R24 from a
later run of the built cells, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 15 22 7 22 15 14

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R16
     - The parts alone exceed the instance budget.
     - The stand-in held 873 extracted device instances, and about 990 with
       the extracted gm-stage, so the binding inventory needs about
       65 minutes on 2 cores besides the rest of CI.
     - high
     - Fewer fingers in the parts before the top is assembled: switch gates
       contacted at both ends, gm-stage devices in the fewest fingers that
       keep their ratios, the clock generator in one-finger kit cells. The
       stand-in takes the extracted gm-stage.
     - ``make cost`` (in CI), which counts the instances of each part
       against its share of the budget.
     - Partly covered, budget missed. ``make cost`` counts 694 instances
       (doc/simulation_cost.rst, section 2): clock generator 240 against
       220, switch pairs 140 against 100, drivers 92 against 60, gm-stage
       174 against 72 and array 48 against 48. It counted 992 before the
       switch, gm-stage and clock generator changes. Listed as
       ``miss:budget:device_instances``.
   * - R17
     - Time-step error reads as a path difference.
     - Two runs of one stand-in that differed only in their time points gave
       outputs up to 30 µV apart on 13 mV, alternating in sign from one
       output to the next, a Cs1-against-Cs2 difference of about −56 dB.
     - medium
     - The floor is read per path and on the image near 125 MHz, and the
       options are checked once on the real deck against a 10 ps run.
     - ``make cost-steps`` for the stand-in, and the alias bench for the
       per-path floor.
     - Partly covered. ``make cost-steps`` gives the 22 outputs of the 50 ps
       stand-in within 29.6 µV of the 10 ps run on up to 33.2 mV
       (doc/simulation_cost.rst, section 3). The per-path floor needs the
       alias bench, which is not built yet.
   * - R18
     - CI takes too long before any binding bench.
     - A clean-clone CI run took 27 minutes on 8 cores with no binding
       bench, pytest 6 minutes of it on one core.
     - medium
     - pytest spread over the cores, every study run once, stage times
       printed, CI measured under ``taskset -c 0,1``.
     - .ci/run, which prints the minutes of each stage.
     - Covered. pytest runs on the cores that ``nproc`` reports through
       pytest-xdist, with one shared cell build, and takes 3.0 minutes with
       the install. The 10 ps stand-in run left CI. A clean-clone run under
       ``taskset -c 0,1`` took 15.9 minutes with no binding bench
       (doc/simulation_cost.rst, section 4).
   * - R19
     - The integration switches would add Cp if they were of share size.
     - S1 to S3 of the share size would put Cp at about 0.38 Cs and the
       first output after a step 12.5 % short.
     - checked
     - Equal size within each kind of switch only, and Cp held to at most
       5 % of Cs on the extracted top.
     - The noise budget with the capacitances as drawn, and the group
       capacitance of the extracted top.
     - Premise false for the built cells: S1 to S3 are
       switch_pair_integrate, 10/10 µm in one finger. ``make sizing`` (in
       CI) measures Cp on the extracted gm-stage and integration switches:
       205 to 219 fF, 15.0 to 18.0 % of Cs, of which the gm-stage output
       holds 143 to 153 fF (gm-stage datasheet, section 9). The 5 % is
       missed with the switches as small as they are, and a MISS line of
       ``make sizing`` reports it. The top is not built yet.
   * - R20
     - The CI budget cannot close at the budgeted rate.
     - At 500 s/µs the inventory needs 43 minutes on 2 cores, and with the
       rest of CI at least 70 against 45.
     - high
     - The rate budget follows from what the measured rest of CI leaves, and
       the replay of the clock generator's outputs becomes the method of the
       long benches.
     - ``make cost``, which prints the rate that the CI budget leaves, and
       the replay with its comparison, once the binding benches exist.
     - Not met. The rest of CI takes 15.9 minutes on 2 cores, which leaves
       342 s/µs. The stand-in runs at 423 to 447 s/µs at 50 ps
       (``make cost``), so the inventory projects to 36 to 38 minutes on
       2 cores and the whole run to about 52 (doc/simulation_cost.rst). The
       replay is not built yet.
   * - R21
     - The stand-in's operating point was not checked.
     - At time zero the stand-in drew 212 µA from vdda against the 305 µA
       of the gm-stage.
     - medium
     - A rate counts only from a run whose vdda current over whole frames
       lies within 5 % of the record.
     - ``make cost`` (in CI), which fails otherwise, with tests of the
       5 % limit on both sides.
     - Covered. The stand-in drove the inputs at 0.75 V instead of the
       0.40 V input common mode, which put the tail in its linear region.
       At 0.40 V it draws 309.9 µA over nine whole frames against the
       record's 304.5 µA (+1.8 %, doc/simulation_cost.rst, section 1).
   * - R22
     - The kit cells put a floor under the instance count.
     - 406 transistors of kit cells extract as at least 406 devices (508
       today), so fewer fingers alone cannot reach 500.
     - high
     - A share of the budget for each part. The clock generator reaches its
       220 only with fewer and smaller cells.
     - ``make cost`` per part, and the clock generator repair.
     - Partly met. The clock generator holds 52 kit cells, 226 transistors
       and 240 fingers, and extracts as 240 devices against its 220
       (``make clock-count``, ``signoff run signoff/sampler.toml``). The four
       two-finger cells of its clock taps hold the 20 over, because one-finger
       taps gave gaps of 165 to 199 ps at ss (doc/clock_generator.rst).
   * - R23
     - The reset's driven time at ss is shorter than its sizing window.
     - With 109 ps gaps at 55 % duty, the ramps of the reset gates through
       the conduction thresholds take part of the 0.68 ns, and a reset sized
       for τ = 0.179 ns leaves r of about 0.022.
     - medium
     - The residue is checked again on the extracted clock generator and
       drivers at ss, −40 °C and 55 % duty, over the time the reset gates
       are driven.
     - The reset run of the clock generator repair.
     - Covered. ``make clock-residue`` drives S7 and S9 from the extracted
       clock generator and drivers at ss, −40 °C and 55 % duty and leaves
       r = 0.0110 and 0.0134 on 1.319 pF, against 0.0110 and 0.0135 from a
       replay of the measured gate waves on one switch pair
       (doc/clock_generator.rst).
   * - R24
     - Strobe falls with clk; the shares close late.
     - At ss the output has not settled when strobe falls; at 45 % duty the
       shares are not yet on.
     - high
     - None chosen.
     - The extracted alias bench.
     - Open; ``sampler:spec:alias_rejection``.


4  Cases of the second review
-----------------------------

The second review (issue 6) added five cases. They came from reading the plan,
and nothing was simulated for them. Each will be run with the shortest
simulation that shows it once its part exists. The rule for each case is
written into the pending row of the part it belongs to, and the case itself is
kept on the pending list as a miss row. The cases are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 32 24

   * - No.
     - Case
     - In the plan
     - Rule
     - Status
   * - 1
     - The load on voutp and voutn is not stated. The passive readout node
       (2Cs = 2.4 pF per side) drives the outputs without a buffer. A
       receiver of 300 fF per side that holds its last sample lowers the
       80 MHz response by a further 1.46 dB, beyond the 1 dB model_agreement
       limit, while the bench's own load costs about 0.12 dB. A receiver as
       small as the bench's 24 fF adds about 415 µV rms of kT/C noise per
       side against the 100 µV total of the plan.
     - Sections 1.4 and 5.4
     - The port table states the largest load per side on voutp and voutn
       and whether it holds its last sample. Every output bench samples onto
       that load, sized for the noise budget.
     - Not built yet. Kept as ``miss:review:output_load``, with the rule in
       ``unbuilt:bench:tone_sweep`` and ``unbuilt:view:datasheet``.
   * - 2
     - No bench uses or measures strobe. At ss the strobe buffer can fall
       150 ps after share1 while reset1 starts up to 100 ps after it, so the
       readout node has been discharging for 50 ps when a receiver samples.
     - Sections 1.4, 3.5 and 5.1
     - The sampling switch of the benches is driven by the block's own
       strobe output with a stated load. The clock bench adds a figure that
       requires strobe to fall before reset starts at every corner.
     - Partly built. The clock bench of signoff (bench clock, rows
       clock_strobe_margin, clock_gap_min and clock_gap_max) holds strobe
       falling before any share switch starts to open and every reset closing
       after the shares have opened, on the extracted clock generator with its
       drivers and switch pairs at three corners. No output bench samples from
       strobe yet, so the case is kept as ``miss:review:strobe_timing``.
   * - 3
     - The gaps are measured on a clock generator without its switch loads.
       An unloaded gap of 30 ps meets a complement of int1 that is 50 ps late
       in the block, so Cs1 and Cs2 are joined for 20 ps, which section 3.4
       forbids.
     - Sections 3.5 and 9
     - Break-before-make gaps are measured at the switch gates in the
       extracted top, on true and complement phases, from a top-level run
       that is made anyway.
     - Partly built. The clock bench measures the gaps at the switch gates,
       true and complement, with the drivers and switch pairs each phase
       carries, on the extracted cells at three corners. The gaps at the
       switch gates of the extracted top are not measured yet, so the case is
       kept as ``miss:review:loaded_gaps``, with the rule in
       ``unbuilt:check:clock_gaps``.
   * - 4
     - model_agreement can be met by giving the model the circuit's defects.
       With r = 0.27 entered in the model, the nulls stay, droop is 0.39 dB
       under the 0.5 dB limit and the gap at 80 MHz is near 0 dB, although
       the response there is 3.9 dB below the ideal. The step check has no
       row.
     - Sections 3.3, 4 and 5.4
     - model_agreement compares the circuit with the ideal closed form of
       section 1.1 (r, leak, Cp and asymmetry all zero). The parameterised
       model serves diagnosis only, and the output-memory step check gets a
       project row with a stated limit.
     - Covered in code and tests. ``havsampler.measure.passband`` compares a
       measured response with the ideal closed form alone and takes no model
       parameter. With r = 0.27 entered in the charge-flow model it reads
       3.9 dB against the 1 dB row, and the step memory reads 3.6 % at
       r = 0.02 with Cp at 5 % of Cs and more than 4 % at r = 0.033
       (tests/test_passband.py, doc/measurement.rst, section 1). The passband
       bench on the extracted sampler and its memory row are not built yet.
   * - 5
     - rst_n is released between clk edges. A release 0.2 ns before an edge
       lets slot 0 integrate for 0.2 ns instead of 2 ns, so the slot 3 output
       is (0.1 + 2 + 1)/4 = 0.775 of the correct DC value while strobe is
       high.
     - Sections 1.4 and 3.5
     - The release of rst_n is synchronised to clk inside the clock
       generator, so the first slot is a full window. Releases spread over
       one clk period are tested at transistor level.
     - Covered at the switch gates. The clock generator synchronises the
       release, the Icarus phase-order test releases rst_n at eight offsets
       over one clk period (``make phase-order``), and ``make clock-protocol``
       does the same on the extracted clock generator with its drivers and
       switch pairs at tt. The first intov window lasts 1965 ps against 1961
       to 1962 ps settled at every offset (doc/clock_generator.rst,
       section 11). The
       first output against its settled value needs the gm-stage and the
       array, which the run does not hold yet.


5  Keeping the tables
---------------------

The Covered by entry of a row names the test or run that will cover the
finding once that run exists. A finding keeps the status not built yet until
then. A case of section 4 stays on the pending list as its miss row
until the run named in its rule exists.
