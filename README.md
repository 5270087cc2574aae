<!-- ----------------------------------------------------------------------------
README.md    sampler primitives for IHP SG13G2
----------------------------------------------------------------------------- -->

# havsampler-primitives

`sampler_sinc2_down2` is a differential windowed-integration sampler for IHP SG13G2. A PMOS-input fully differential folded-cascode gm-stage integrates its output current on MIM capacitors in 2 ns windows at 500 MHz, and each output at 250 MHz carries three consecutive windows weighted 1:2:1. The sampled response is the window sinc cascaded with (1 + 2z⁻¹ + z⁻²)/4, with nulls at 250 MHz and 750 MHz (double) and at 500 MHz and 1 GHz. The circuit is the reduced-area sinc² down-by-2 filter of the thesis "Reduced Area Discrete-Time Down-Sampling Filter Embedded With Windowed Integration Samplers", Section III.B.

The block is drawn from a Python library of gdstk layout primitives. Every primitive returns a layout cell, a SPICE subcircuit and a port list from one parameter object, so layout and netlist come from the same source. Receiver teams can reuse the primitives for other charge-sampling structures.

## 1 Reading of the topology

The request names a four-capacitor overlapped topology. The thesis circuit (Section III.B, equations 3.4 to 3.11) holds three capacitors per side: two sampling capacitors Cs1 and Cs2 and one overlap capacitor Cov, each of value Cs. Its 25 % area saving is 3 Cs_prop against 8 Cs_conv with Cs_prop = 2 Cs_conv. Four capacitors of Cs_prop per side would equal the conventional area and save nothing, so this project builds the three-capacitor circuit.

## 2 Contents

The library's parts and their state are given in the following table. signoff/pending lists every part that is not built or not met yet.

| Part | Source | State |
|---|---|---|
| SG13G2 layers, rules and kit paths | src/havsampler/pdk.py | built |
| Device import from the kit's SG13_dev PCells | src/havsampler/devices/ | built |
| Routing helpers (wires, cut arrays, via stacks, pins) | src/havsampler/primitives/routing.py | built |
| Capacitor array, common centroid with a dummy ring | src/havsampler/primitives/capacitor_array.py | built, signed off in two sizes |
| Guard ring, ptap on Metal1 | src/havsampler/primitives/guard_ring.py | built |
| Common-centroid check | src/havsampler/checks/centroid.py | built |
| Group capacitance from the extracted netlist | src/havsampler/measure/group_capacitance.py | built |
| Differential pair, ABBA with end dummies | src/havsampler/primitives/differential_pair.py | built, signed off in two sizes |
| Cascode current mirror, ratio by fingers | src/havsampler/primitives/cascode_mirror.py | built, signed off in two sizes |
| Transmission-gate switch pair | src/havsampler/primitives/transmission_gate.py | built, signed off in three sizes (doc/switch_sizing.rst) |
| Ring check (guard rings and dummy rings) | src/havsampler/checks/rings.py | built |
| Wide-metal space check (M1.e, M1.f, Mn.e, Mn.f) | src/havsampler/checks/wide_space.py | built, run by `make checks` |
| Switch on-resistance, reset residue and share time constant | src/havsampler/measure/switch_ron.py | built |
| Switch gate driver, one or two inverter stages | src/havsampler/primitives/driver.py | built, signed off in four sizes |
| Driver edges on the switch gate lines | src/havsampler/measure/driver_edge.py | built (`make drivers`, doc/driver.rst) |
| Gm/Id tables, gm-stage sizing and noise budget | src/havsampler/sizing/ | built (`make sizing`, the budget on the drawn capacitances, doc/gm_stage.rst); Cp over 5 % of Cs is a listed miss |
| Readout node, gm output node and share gain from signoff's extraction of the cells | src/havsampler/measure/node_capacitance.py | built (run by `make sizing`) |
| Gm-stage schematic from the sizing record and the pair cells | src/havsampler/blocks/gm_stage.py | built |
| Fingered MOS device with its terminals on Metal2 | src/havsampler/primitives/transistor.py | built |
| Gm-stage benches (Gm, current, common mode, Rout, HD3, CMFB loop, common-mode step) | src/havsampler/measure/gm_stage_bench.py | built (`make gm-stage`, doc/gm_stage.rst) |
| Gm-stage layout from the sizing record and the primitives | src/havsampler/blocks/gm_stage_layout.py | built, signed off in DRC, LVS and extraction (doc/gm_stage.rst) |
| Gm-stage benches on the extracted cell, beside the schematic | src/havsampler/measure/gm_stage_compare.py | built (`make gm-stage-extracted`) |
| Gm spread over corners against ibias and a constant-gm reference | src/havsampler/measure/gm_spread.py | a study (`make gm-spread`, doc/gm_spread.rst); a fixed ibias of 9.65 to 10.17 µA meets 0.5 to 0.7 mS at every corner |
| Clock generator gate netlist and its phase-order test | rtl/ | built, 52 kit cells, 226 transistors, 240 fingers (`make phase-order`, `make clock-count`, doc/clock_generator.rst) |
| Clock generator layout from rows of kit cells | src/havsampler/blocks/clock_layout.py | built, output gates and clock taps in pinned rows, signed off in DRC, LVS and extraction, 240 extracted devices (doc/clock_generator.rst) |
| Clock gaps, strobe margin, reset protocol and reset residue at transistor level | src/havsampler/measure/clock_gaps.py, clock_protocol.py, clock_residue.py | built (bench clock in signoff, `make clock-protocol`, `make clock-residue`, `make clock-crossings`); clock_gap_max met with 93.94 ps at ss, missed at ss, −40 °C with 108.19 ps |
| Simulation rate of a stand-in of the block on the extracted cells | src/havsampler/measure/cost.py | built (`make cost`, doc/simulation_cost.rst); instance and rate budgets missed |
| Reference model, ideal closed form and charge flow of the schedule | src/havsampler/model/ | built (doc/measurement.rst) |
| Tone planner, DFT of each path, alias short form and long record, null search, model agreement | src/havsampler/measure/tones.py, alias.py, nulls.py, passband.py, tone_bench.py | built and proved on the ideal-element deck (`make method`, doc/measurement.rst); the benches on the extracted sampler are not built yet |
| Switch network, top | src/havsampler/blocks/ | not built yet |

The signed-off cells are listed in the following table.

| Cell | Contents |
|---|---|
| cap_array_filter | Cs1, Cs2 and Cov of both sides, 4 units of 14.09 µm (300 fF) each, 4 × 6 active units in a dummy ring, ptap guard ring |
| cap_array_pair | two groups of 4 units of 11.5 µm (200 fF), 2 × 4 active units in a dummy ring, ptap guard ring |
| guard_ring_ptap | a ptap ring with a 20 µm square opening |
| differential_pair_input | gm-stage input pair, PMOS, 4 fingers of 2.75/0.25 µm per side, gm/Id 9.33 at 65 µA per side (tt) and 10.6 at ff, −40 °C |
| differential_pair_cmfb | CMFB comparison pair, NMOS, 4 fingers of 1.81/1.0 µm per side |
| cascode_mirror_sink | folded-cascode NMOS sink, 2:20 fingers of 1.0 µm, L = 1.0 µm, cascode L = 0.5 µm |
| cascode_mirror_source | PMOS branch source, 2:8 fingers of 2.0 µm, L = 1.0 µm, cascode L = 0.5 µm |
| switch_pair_reset | reset switch pair, 60/60 µm, L = 0.25 µm, 2 fingers, gates contacted at both ends, 8 extracted devices |
| switch_pair_share | share switch pair, 160/160 µm, L = 0.25 µm, 8 fingers, gates contacted at both ends, 32 extracted devices |
| switch_pair_integrate | integration switch pair, 10/10 µm, L = 0.25 µm, 1 finger, gates contacted at both ends, 4 extracted devices |
| driver_integrate | integration switch driver, two stages, PMOS/NMOS 3/1.5 µm and 2/1 µm, L = 0.13 µm, 4 devices |
| driver_share | share switch driver, PMOS/NMOS 3/1.5 µm and 24/12 µm (3 and 2 fingers), 7 devices |
| driver_reset | reset switch driver, PMOS/NMOS 3/1.5 µm and 9/4.5 µm, 4 devices |
| driver_reset_double | driver of two reset switch pairs, PMOS/NMOS 3/1.5 µm and 17/8.5 µm (2 PMOS fingers), 5 devices |
| gm_stage | the gm-stage of the sizing record, 161.08 × 40.56 µm, 174 extracted device instances, ports on Metal5 at the upper edge |

## 3 Set-up

The project needs Python 3.11, make, KLayout, ngspice, Magic, Netgen, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT` and the sign-off command `signoff`. Two commands cover everything:

    make        # installs what it needs, sizes the gm-stage, builds every layout and netlist, runs signoff run
                # signoff/sampler.toml, then runs the gm-stage benches on the schematic and the extraction
                # and the driver edges
    make test   # installs what it needs and runs the tests

Both install the Python packages (gdstk, numpy, klayout, pytest, pytest-xdist) into a virtual environment under build/, and `make test` spreads the tests over the cores that `nproc` reports. Every generated file goes to build/, which is never committed.

## 4 Sign-off

`signoff` is the project's sign-off tool, and only a last line of SIGNOFF PASS means the design is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending. signoff runs the kit's KLayout DRC deck, LVS with Magic extraction and Netgen, with the kit's KLayout LVS deck as a second extraction for devices other than MOS transistors, and Magic parasitic extraction. The project writes no runner or parser for any of these.

The project's own checks run beside it. The ring check finds a removed or open guard ring and a missing dummy unit in every built cell that carries a ring. The wide-metal space check lists, in every built cell, each space beside a wide line that is below the kit's rules M1.e, M1.f, Mn.e and Mn.f (pdk.WIDE_METAL_RULES). It stands in for signoff's DRC run, which executes the kit deck's Mn.e but passes a layout with 0.21 µm of Metal2 beside a line wider than 0.39 µm over several micrometres, as the planted fault bus_space_narrow draws. The common-centroid check reads a built array with KLayout's Python module, traces each MIM top plate to its labelled group and requires every group's centroid to lie on the array centre within one grid step (5 nm) on each axis. `make figures` simulates each group's capacitance on signoff's extracted netlist with ngspice, the on-resistance, reset residue and share time constant of the switch pairs (doc/switch_sizing.rst), and the switch gate edges of the drivers on signoff's extraction (doc/driver.rst). `make phase-order` simulates the clock generator's gate netlist in Icarus Verilog with the kit's cell models and checks the order of its phases, its reset state and releases and assertions of rst_n (doc/clock_generator.rst). It ends a run that never settles in one time step with a failure. `make clock-protocol` repeats the releases and assertions at transistor level on signoff's extraction, `make clock-residue` measures the reset residue of S7 and S9 under the extracted clock generator and drivers at ss, −40 °C and 55 % duty, `make clock-crossings` runs the clock bench at ss, −40 °C and 45, 50 and 55 % duty, and `make cost` times a stand-in of the block built from the extracted cells and checks its supply current against the sizing record (doc/simulation_cost.rst).

The reference model and the tone-sweep method are proved on a deck of ideal elements before the binding benches use them. `make method` runs the alias and null methods on the ideal-element deck of tests/cases/ideal_sampler, with planted residues, and gives the numerical floor and cost of each ngspice option set (doc/measurement.rst). tests/test_ideal_deck.py repeats the comparisons in `make test`.
