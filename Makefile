PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/klomixcore.toml
BENCHES := s11 twotone p1db noise op startup stability
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: tables typical corners test unit sweep-rz

tables:
	$(PYTHON) tables/hbt_tables.py

typical:
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(words $(BENCHES))

corners:
	$(SIGNOFF) run $(CONFIG) --only spec

unit:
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
