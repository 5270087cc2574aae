# ------------------------------------------------------------------------------
# Makefile    build, sign off and test the sampler library
# ------------------------------------------------------------------------------

PYTHON  ?= python3
BUILD   := build
VENV    := $(BUILD)/venv
PY      := $(VENV)/bin/python
STAMP   := $(VENV)/.installed
ARRAYS  := cap_array_filter cap_array_pair
RECORD  := $(BUILD)/sizing/record.json

export PIP_CACHE_DIR := $(CURDIR)/$(BUILD)/cache/pip
export XDG_CACHE_HOME := $(CURDIR)/$(BUILD)/cache

.PHONY: all install cells checks rings wide-space signoff figures sizing sizing-fixtures sizing-case gm-stage gm-stage-extracted gm-spread \
	phase-order clock-count clock-wiring clock-gaps clock-residue clock-crossings clock-protocol cost cost-steps drivers method test \
	clean

all: signoff gm-stage gm-stage-extracted drivers

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

install: $(STAMP)

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $@

# ------------------------------------------------------------------------------
# Layouts, netlists and the project's own checks
# ------------------------------------------------------------------------------

# the gm-stage is drawn from the sizing record
cells: $(STAMP) $(RECORD)
	$(PY) -m havsampler.cells --out $(BUILD)

# every cell of the library carries a guard ring; signoff's DRC run passes
# a too narrow space beside wide Metal2 (Mn.e), so an own check of the
# wide-metal rules stands in
checks: cells
	$(PY) -m havsampler.checks.centroid $(foreach cell,$(ARRAYS),$(BUILD)/gds/$(cell).gds)
	$(MAKE) --no-print-directory rings
	$(MAKE) --no-print-directory wide-space

rings: $(STAMP)
	$(PY) -m havsampler.checks.rings --build $(BUILD)

wide-space: $(STAMP)
	$(PY) -m havsampler.checks.wide_space --build $(BUILD)

signoff: checks
	signoff run signoff/sampler.toml

figures: $(STAMP)
	mkdir -p $(BUILD)/figures
	$(foreach cell,$(ARRAYS),$(PY) -m havsampler.measure.group_capacitance \
		$(BUILD)/signoff/sampler/netlists/$(cell).spice $(cell) --json $(BUILD)/figures/$(cell).json &&) true
	$(PY) -m havsampler.measure.switch_ron --folder $(BUILD)/measure/switch_ron \
		--extracted $(BUILD)/signoff/sampler/netlists/switch_pair_reset.spice \
		--extracted-share $(BUILD)/signoff/sampler/netlists/switch_pair_share.spice --json $(BUILD)/figures/switch_ron.json
	$(PY) -m havsampler.measure.driver_edge --folder $(BUILD)/measure/driver_edge \
		--extracted $(BUILD)/signoff/sampler/netlists --json $(BUILD)/figures/driver_edge.json

# ------------------------------------------------------------------------------
# Gm-stage sizing
# ------------------------------------------------------------------------------

# The noise budget reads the capacitances as drawn: the stage is sized, the cells
# around its output are built from that record and extracted by signoff, and the
# budget is added to the record. A MISS line (exit 1) of the budget is a listed miss.
SIZING_CELLS := cap_array_filter switch_pair_share switch_pair_reset switch_pair_integrate gm_stage

define size
	$(PY) -m havsampler.sizing --folder $(BUILD)/sizing
	$(PY) -m havsampler.cells --out $(BUILD) $(SIZING_CELLS)
	signoff extract signoff/sampler.toml $(SIZING_CELLS)
	$(PY) -m havsampler.measure.node_capacitance --extracted $(BUILD)/extracted --record $(RECORD) \
		--folder $(BUILD)/sizing/nodes --json $(BUILD)/sizing/nodes.json
	$(PY) -m havsampler.sizing --folder $(BUILD)/sizing --budget $(BUILD)/sizing/nodes.json || test $$? -eq 1
endef

sizing: $(STAMP)
	$(size)

# a record whose budget step failed is removed, so the next make sizes again
.DELETE_ON_ERROR:
$(RECORD): $(STAMP) $(wildcard src/havsampler/sizing/*.py) src/havsampler/measure/node_capacitance.py
	$(size)

gm-stage: $(RECORD)
	$(PY) -m havsampler.blocks.gm_stage --record $(BUILD)/sizing/record.json --out $(BUILD)/netlist/gm_stage.spice
	$(PY) -m havsampler.measure.gm_stage_bench --record $(BUILD)/sizing/record.json --folder $(BUILD)/gmbench/runs \
		--devices $(BUILD)/gmbench/devices --json $(BUILD)/figures/gm_stage.json || test $$? -eq 1

# the same benches on signoff's extraction, then both side by side; a MISS line
# (exit 1) is a listed miss, anything else fails
gm-stage-extracted: $(RECORD)
	$(PY) -m havsampler.measure.gm_stage_bench --record $(RECORD) --folder $(BUILD)/gmbench/extracted \
		--devices $(BUILD)/gmbench/devices --extracted $(BUILD)/signoff/sampler/netlists/gm_stage.spice \
		--json $(BUILD)/figures/gm_stage_extracted.json || test $$? -eq 1
	$(PY) -m havsampler.measure.gm_stage_compare --schematic $(BUILD)/figures/gm_stage.json \
		--extracted $(BUILD)/figures/gm_stage_extracted.json --report $(BUILD)/figures/gm_stage_compare.json \
		|| test $$? -eq 1
	$(PY) -m havsampler.measure.net_capacitance $(BUILD)/signoff/sampler/netlists/gm_stage.spice --top 16 \
		--json $(BUILD)/figures/gm_stage_nets.json

# Gm window against ibias over the corners and a constant-gm reference (a study)
gm-spread: $(RECORD)
	$(PY) -m havsampler.measure.gm_spread --record $(RECORD) --folder $(BUILD)/gm_spread/runs \
		--devices $(BUILD)/gm_spread/devices --json $(BUILD)/figures/gm_spread.json

sizing-fixtures: $(STAMP)
	$(PY) -m havsampler.sizing --tables-only --step 0.02 --folder $(BUILD)/sizing/fixture --tables tests/cases/sizing

# the committed copies of the record and its node figures that the tests draw and read
sizing-case: $(RECORD)
	cp $(RECORD) tests/cases/gm_stage/record.json
	cp $(BUILD)/sizing/nodes.json tests/cases/node_capacitance/nodes.json

# ------------------------------------------------------------------------------
# Clock generator
# ------------------------------------------------------------------------------

CELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CELL_SPICE   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
RTL_BUILD    := $(BUILD)/rtl
CLK_HIGH_PS  := 1000 900 1100

# Icarus 13 refuses the kit's ifnone specify paths, so specify blocks are left
# out (the kit's delays are zero anyway) and its "sorry" lines are dropped.
# vvp has no event limit of its own, so the testbench counts the changes of
# every net of the netlist (watch.vh) in each time step, and past a count it
# forces every net low, because $fatal ends a run only once its time step ends.
phase-order:
	@command -v iverilog > /dev/null || { echo "phase-order: iverilog is not on PATH"; exit 1; }
	@command -v vvp > /dev/null || { echo "phase-order: vvp is not on PATH"; exit 1; }
	@for model in sg13g2_stdcell.v sg13g2_udp.v; do \
		test -f $(CELL_VERILOG)/$$model || { echo "phase-order: no kit model $(CELL_VERILOG)/$$model"; exit 1; }; \
	done
	@rm -rf $(RTL_BUILD) && mkdir -p $(RTL_BUILD)
	@grep -oE '\.[A-Za-z0-9_]+ *\( *[A-Za-z0-9_]+ *\)' rtl/clock_generator.v \
		| sed -E 's/.*\( *([A-Za-z0-9_]+) *\)/\1/' | sort -u > $(RTL_BUILD)/nets.txt; \
	test -s $(RTL_BUILD)/nets.txt || { echo "phase-order: no net to watch in rtl/clock_generator.v"; exit 1; }; \
	{ sed 's/.*/    always @(dut.&) net_changed;/' $(RTL_BUILD)/nets.txt; \
	  echo "    task freeze_nets;"; echo "        begin"; \
	  sed "s/.*/            force dut.& = 1'b0;/" $(RTL_BUILD)/nets.txt; \
	  echo "        end"; echo "    endtask"; } > $(RTL_BUILD)/watch.vh
	@iverilog -g2012 -gno-specify -Wimplicit -I $(RTL_BUILD) -s clock_generator_tb -o $(RTL_BUILD)/phase_order.vvp \
		$(CELL_VERILOG)/sg13g2_stdcell.v $(CELL_VERILOG)/sg13g2_udp.v rtl/clock_generator.v rtl/clock_generator_tb.v \
		> $(RTL_BUILD)/compile_all.txt 2>&1; status=$$?; \
	grep -v 'sorry: ifnone' $(RTL_BUILD)/compile_all.txt > $(RTL_BUILD)/compile.txt; \
	test $$status -eq 0 || { cat $(RTL_BUILD)/compile.txt; echo "phase-order: compile failed"; exit 1; }; \
	! grep '^rtl/' $(RTL_BUILD)/compile.txt || { echo "phase-order: compiler warnings in rtl/"; exit 1; }
	@for high in $(CLK_HIGH_PS); do \
		vvp -n $(RTL_BUILD)/phase_order.vvp +high=$$high > $(RTL_BUILD)/phase_order_$$high.txt 2>&1; status=$$?; \
		cat $(RTL_BUILD)/phase_order_$$high.txt; \
		test $$status -eq 0 || { echo "phase-order: vvp exited with $$status at a high half of $$high ps"; exit 1; }; \
		test "$$(tail -n 1 $(RTL_BUILD)/phase_order_$$high.txt)" = "PHASE ORDER PASS" || \
			{ echo "phase-order: no PHASE ORDER PASS line at a high half of $$high ps"; exit 1; }; \
	done

clock-count: $(STAMP)
	$(PY) -m havsampler.blocks.clock_generator rtl/clock_generator.v --spice $(CELL_SPICE)

# transistor-level runs on signoff's extracted cells (make signoff first)
EXTRACTED := $(BUILD)/signoff/sampler/netlists
WORKERS   ?= 2

# wiring capacitance of each net of the extracted clock generator
clock-wiring: $(STAMP)
	$(PY) -m havsampler.measure.net_capacitance $(EXTRACTED)/clock_generator.spice --netlist rtl/clock_generator.v

clock-gaps: $(STAMP)
	$(PY) -m havsampler.measure.clock_runs --extracted $(EXTRACTED) --folder $(BUILD)/clock/runs \
		--json $(BUILD)/clock/gaps.json

# reset residue at ss, -40 C and 55 % duty, driven by the extracted clock
# generator and drivers; fails over 0.02
clock-residue: $(STAMP)
	$(PY) -m havsampler.measure.clock_residue --extracted $(EXTRACTED) --folder $(BUILD)/clock/residue \
		--json $(BUILD)/clock/residue.json

# the clock bench at ss, -40 C and 45, 50 and 55 % duty, a crossing run once
# outside CI; a missed row is printed as a crossing, and a run that prints no
# figures fails
clock-crossings:
	@mkdir -p $(BUILD)/clock
	@for high in 0.9n 1n 1.1n; do \
		signoff sim signoff/sampler.toml clock --corner ss --at temp=-40 --at high=$$high \
			> $(BUILD)/clock/crossing_$$high.txt 2>&1; \
		cat $(BUILD)/clock/crossing_$$high.txt; \
		grep -q "^clock ss high=$$high temp=-40.0: gap_min_ps=" $(BUILD)/clock/crossing_$$high.txt || \
			{ echo "clock-crossings: no figures at ss, -40 C and a high half of $$high"; exit 1; }; \
	done

clock-protocol: $(STAMP)
	$(PY) -m havsampler.measure.clock_protocol --extracted $(EXTRACTED) --workers $(WORKERS) \
		--folder $(BUILD)/clock/protocol --json $(BUILD)/clock/protocol.json

# one thread, 100 ns of the stand-in at the 50 ps print step of the benches;
# cost-steps adds the 10 ps run that the 50 ps one is compared with (not in CI)
COST_OVERHEAD ?= 16
cost: $(STAMP) $(RECORD)
	$(PY) -m havsampler.measure.cost --extracted $(EXTRACTED) --record $(RECORD) --overhead $(COST_OVERHEAD) \
		--folder $(BUILD)/cost --json $(BUILD)/cost/cost.json

cost-steps: $(STAMP) $(RECORD)
	$(PY) -m havsampler.measure.cost --extracted $(EXTRACTED) --record $(RECORD) --overhead $(COST_OVERHEAD) \
		--steps 10p 50p --folder $(BUILD)/cost_steps --json $(BUILD)/cost_steps/cost.json

# ------------------------------------------------------------------------------
# Switch drivers
# ------------------------------------------------------------------------------

# fails when an off-to-on edge passes 100 ps at ss, -40 C
drivers: $(STAMP)
	$(PY) -m havsampler.measure.driver_edge --folder $(BUILD)/driver/runs --json $(BUILD)/driver/driver_edge.json

# ------------------------------------------------------------------------------
# Alias and null methods
# ------------------------------------------------------------------------------

# planted residues through the short form and the long record, the null search
# and the numerical floor with its cost, all on the ideal-element deck
IDEAL := tests/cases/ideal_sampler
method: $(STAMP)
	$(PY) -m havsampler.measure.method --block $(IDEAL)/sampler_ideal.cir --cases $(IDEAL) \
		--folder $(BUILD)/method --json $(BUILD)/method/method.json

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

# pytest spread over the cores this process may use (taskset limits nproc)
JOBS ?= $(shell nproc)
test: $(STAMP)
	$(PY) -m pytest -q -n $(JOBS) tests

clean:
	rm -rf $(BUILD)
