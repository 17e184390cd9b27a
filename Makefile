PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/klomixcore.toml
BENCHES := s11 twotone p1db noise op startup stability
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := rf_stage quad bias
CROSSINGS := slow_cold_3v6,fast_hot_2v7,rc_wcs_fast_hot,rc_wcs_fast_cold,rc_bcs_slow_hot,rc_bcs_slow_cold

.PHONY: setup tables layout pictures typical corners crossings test unit sweep-rz

# python packages, installed once per change of the list
setup: build/requirements.stamp

build/requirements.stamp: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@mkdir -p build
	@touch $@

tables: setup
	$(PYTHON) tables/hbt_tables.py

# the core's gds, then the own latch-up check on it
layout: setup
	$(PYTHON) layout/core.py $(DRAWN)
	$(PYTHON) layout/latchup.py $(patsubst %,build/gds/%.gds,$(DRAWN))

pictures: layout
	$(PYTHON) layout/render.py $(DRAWN)

typical: setup layout
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(words $(BENCHES))

corners: setup layout
	$(SIGNOFF) run $(CONFIG) --only spec

# each block's shortest bench at the range crossings, then s11 under mismatch (recorded)
crossings: setup layout
	$(SIGNOFF) sim sweeps/crossings.toml s11 conversion stability startup op --corner $(CROSSINGS) --samples 0 -j 8 --out build/crossings
	$(SIGNOFF) sim sweeps/crossings.toml s11 --corner tt --samples 10 -j 8 --out build/crossings_mismatch

unit: setup
	$(PYTHON) -m pytest -q tests

test: unit layout
	@echo "open items (signoff/pending):"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

sweep-rz:
	$(PYTHON) sweeps/rz_sweep.py
