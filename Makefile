# ============================================================================
# Makefile : corlap design, simulation and sign-off
# ============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup design rtl layout filter check test signoff clean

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

# ---- the test command
check: test signoff

test: design rtl
	$(PYTHON) -m pytest -q tests

signoff: design rtl layout
	@set -e; for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

clean:
	rm -rf build
