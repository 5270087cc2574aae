# ------------------------------------------------------------------------------
# Makefile    build, sign off and test the sampler library
# ------------------------------------------------------------------------------

PYTHON  ?= python3
BUILD   := build
VENV    := $(BUILD)/venv
PY      := $(VENV)/bin/python
STAMP   := $(VENV)/.installed
ARRAYS  := cap_array_filter cap_array_pair

export PIP_CACHE_DIR := $(CURDIR)/$(BUILD)/cache/pip
export XDG_CACHE_HOME := $(CURDIR)/$(BUILD)/cache

.PHONY: all install cells checks rings signoff figures sizing sizing-fixtures gm-stage drivers test clean

all: signoff gm-stage drivers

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

cells: $(STAMP)
	$(PY) -m havsampler.cells --out $(BUILD)

# every cell of the library carries a guard ring
checks: cells
	$(PY) -m havsampler.checks.centroid $(foreach cell,$(ARRAYS),$(BUILD)/gds/$(cell).gds)
	$(MAKE) --no-print-directory rings

rings: $(STAMP)
	$(PY) -m havsampler.checks.rings --build $(BUILD)

signoff: checks
	signoff run signoff/sampler.toml

figures: $(STAMP)
	mkdir -p $(BUILD)/figures
	$(foreach cell,$(ARRAYS),$(PY) -m havsampler.measure.group_capacitance \
		$(BUILD)/signoff/sampler/netlists/$(cell).spice $(cell) --json $(BUILD)/figures/$(cell).json &&) true
	$(PY) -m havsampler.measure.switch_ron --folder $(BUILD)/measure/switch_ron \
		--extracted $(BUILD)/signoff/sampler/netlists/switch_pair_reset.spice --json $(BUILD)/figures/switch_ron.json
	$(PY) -m havsampler.measure.driver_edge --folder $(BUILD)/measure/driver_edge \
		--extracted $(BUILD)/signoff/sampler/netlists --json $(BUILD)/figures/driver_edge.json

# ------------------------------------------------------------------------------
# Gm-stage sizing
# ------------------------------------------------------------------------------

sizing: $(STAMP)
	$(PY) -m havsampler.sizing --folder $(BUILD)/sizing

gm-stage: sizing
	$(PY) -m havsampler.blocks.gm_stage --record $(BUILD)/sizing/record.json --out $(BUILD)/netlist/gm_stage.spice
	$(PY) -m havsampler.measure.gm_stage_bench --record $(BUILD)/sizing/record.json --folder $(BUILD)/gmbench/runs \
		--devices $(BUILD)/gmbench/devices --json $(BUILD)/figures/gm_stage.json

sizing-fixtures: $(STAMP)
	$(PY) -m havsampler.sizing --tables-only --step 0.02 --folder $(BUILD)/sizing/fixture --tables tests/cases/sizing

# ------------------------------------------------------------------------------
# Switch drivers
# ------------------------------------------------------------------------------

# fails when an off-to-on edge passes 100 ps at ss, -40 C
drivers: $(STAMP)
	$(PY) -m havsampler.measure.driver_edge --folder $(BUILD)/driver/runs --json $(BUILD)/driver/driver_edge.json

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: $(STAMP)
	$(PY) -m pytest -q tests

clean:
	rm -rf $(BUILD)
