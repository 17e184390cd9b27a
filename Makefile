PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/klomixcore.toml
BENCHES := s11 twotone p1db noise op startup stability
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup tables typical corners test unit sweep-rz

# python packages, installed once per change of the list
setup: build/requirements.stamp

build/requirements.stamp: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@mkdir -p build
	@touch $@

tables: setup
	$(PYTHON) tables/hbt_tables.py

typical: setup
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(words $(BENCHES))

corners: setup
	$(SIGNOFF) run $(CONFIG) --only spec

unit: setup
	$(PYTHON) -m pytest -q tests

test: unit
	@echo "open items (signoff/pending):"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

sweep-rz:
	$(PYTHON) sweeps/rz_sweep.py
