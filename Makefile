# ============================================================================
# Makefile : corlap design, simulation and sign-off
# ============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup design rtl layout filter flow check test signoff crossings model-response calibration-300 clean

# ---- main job: design, then the whole filter at the typical corner
all: design rtl layout filter

# ---- Python packages the project imports, from PyPI
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	@touch $@

design: setup cells/caps.spice

cells/caps.spice: design/leapfrog.py design/filter.toml
	$(PYTHON) design/leapfrog.py

include rtl/calsar.mk

# ---- drawn core: GDS under build/layout, pictures under doc
layout: design
	$(PYTHON) layout/core.py

rtl: build/calsar.vvp

filter: design rtl
	$(SIGNOFF) sim signoff/corlap.toml tones --corner tt

# ---- calsar through the kit's stock OpenROAD flow, under build/flow
flow:
	$(PYTHON) flow/run.py

# ---- the test command
check: test signoff

test: design rtl
	$(PYTHON) -m pytest -q tests

signoff: design rtl layout
	@set -e; for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

# ---- block benches at the crossings of the ranges, outside CI
# The locked corners run beside the crossings, since the block budgets are
# read against typical. The tables of doc/crossings.md are rewritten from the
# log, and the target fails when the simulation command did. They run on the
# schematic, since ota_op probes the OTA's devices by name, which an extracted
# netlist renumbers.
CROSSING_BENCHES := ota_op bias_op clkgen tg_ron comp stab startup power
CROSSING_CORNERS := fast_low,slow_bcs,fast_wcs,tt,slow,fast
CROSSING_SIM     := $(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --schematic -j 2 --out build/crossings

crossings: design layout
	@mkdir -p build
	@echo "date: $$(date -u '+%Y-%m-%d %H:%M UTC')" > build/crossings.log
	@echo "commit: $$(git rev-parse --short HEAD 2>/dev/null || echo none)$$(git diff --quiet HEAD -- 2>/dev/null || echo ' with uncommitted changes')" >> build/crossings.log
	@echo "command: $(CROSSING_SIM)" >> build/crossings.log
	@{ $(CROSSING_SIM); echo "exit: $$?"; } 2>&1 | tee -a build/crossings.log
	$(PYTHON) crossings/tables.py build/crossings.log build/crossings/spec/values.csv doc/crossings.md
	@grep -qx "exit: 0" build/crossings.log

# ---- longer records of the model, outside CI
# Each prints its table; the results go into doc/records.md with the
# command and the date.
model-response: design layout
	$(SIGNOFF) sim signoff/corlap.toml agree --corner tt,slow,fast --out build/records/agree
	$(PYTHON) model/records.py response build/records/agree/spec/agree

calibration-300: design layout
	$(SIGNOFF) sim signoff/corlap.toml calmodel --corner tt --samples 300 --out build/records/calibration
	$(PYTHON) model/records.py calibration build/records/calibration/spec/calmodel

clean:
	rm -rf build
