PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/klomixcore.toml
BENCHES := s11 twotone p1db noise op startup stability model
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := rf_stage quad bias if_out lo_buffer
CROSSINGS := slow_cold_3v6,fast_hot_2v7,rc_wcs_fast_hot,rc_wcs_fast_cold,rc_bcs_slow_hot,rc_bcs_slow_cold

MODEL := build/model/klomixcore.osdi

.PHONY: setup tables layout wiring pictures model area typical corners crossings held-off test unit sweep-levers nf-floor sweep-lo datasheet linearity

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

# the quad's emitter-node wiring from the extracted rf_stage and quad, held against its budget
wiring: layout
	$(SIGNOFF) extract signoff/rf_stage.toml rf_stage
	$(SIGNOFF) extract signoff/quad.toml quad
	$(PYTHON) layout/wiring.py build/extracted/rf_stage.spice build/extracted/quad.spice

# every drawn block, and a close-up of rf_stage's left unit group beside the q1 units
pictures: layout
	$(PYTHON) layout/render.py $(DRAWN)
	$(PYTHON) layout/render.py rf_stage --window 13,-14,71,58 --name layout_rf_stage_units

$(MODEL): model/klomixcore.va
	@mkdir -p $(dir $@)
	openvaf model/klomixcore.va -o $@

# the model bench at every corner: parameters from the blocks, then model against transistors
model: setup layout $(MODEL)
	$(SIGNOFF) sim $(CONFIG) model --samples 0 -j 5

# device footprints of every block, for the datasheet's area table
area:
	$(PYTHON) layout/estimate.py $(DRAWN)

typical: setup layout
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(words $(BENCHES))

corners: setup layout
	$(SIGNOFF) run $(CONFIG) --only spec

# each block's shortest bench at the range crossings, s11 under mismatch, the off current
# after a power-down, and the two-tone bench under mismatch at fast_cold and slow_cold (recorded)
crossings: setup layout
	$(SIGNOFF) sim sweeps/crossings.toml s11 conversion stability startup op --corner $(CROSSINGS) --samples 0 -j 8 --out build/crossings
	$(SIGNOFF) sim sweeps/crossings.toml s11 --corner tt --samples 10 -j 8 --out build/crossings_mismatch
	$(SIGNOFF) sim sweeps/crossings.toml powerdown --corner $(CROSSINGS) --samples 0 -j 8 --out build/crossings_powerdown
	$(SIGNOFF) sim $(CONFIG) twotone --corner fast_cold,slow_cold --samples 10 -j 8 --out build/thin_seeds
	$(SIGNOFF) sim $(CONFIG) twotone --corner fast_cold --at cload=4p --samples 10 -j 8 --out build/thin_seeds_4p

# the runs behind doc/linearity.rst, repeated on the mixer as it stands (not run in ci)
LINEARITY := $(SIGNOFF) sim sweeps/linearity.toml
linearity: setup layout
	$(LINEARITY) twotone --corner tt,slow_hot,fast_cold --at cload=1p,2p,4p --samples 0 -j 8 --out build/linearity/load
	$(LINEARITY) held_twotone --corner tt,slow_hot --samples 0 -j 8 --out build/linearity/held
	$(LINEARITY) forced_lo --corner tt --at lo_cm=2.2,2.34,2.45,2.55 --samples 0 -j 8 --out build/linearity/cm_tt
	$(LINEARITY) forced_lo --corner slow_hot --at lo_cm=1.76,1.86,1.96,2.06 --at lo_swing=0.2 --samples 0 -j 8 --out build/linearity/cm_slow_hot
	$(LINEARITY) forced_lo --corner tt --at lo_swing=0.075,0.1,0.125,0.153,0.25 --samples 0 -j 8 --out build/linearity/swing_tt
	$(LINEARITY) forced_lo --corner slow_hot --at lo_swing=0.1,0.15,0.2 --at lo_cm=1.86 --samples 0 -j 8 --out build/linearity/swing_slow_hot
	$(LINEARITY) forced_lo --corner tt --at lo_ohm=0.001,50,150,300 --samples 0 -j 8 --out build/linearity/source_tt
	$(LINEARITY) held_twotone --corner slow_hot --at vdd=2.7,2.5,2.4,2.35,2.3,2.25,2.2 --samples 0 -j 8 --out build/linearity/onset_slow_hot
	$(LINEARITY) held_twotone --corner tt --at vdd=3.0,2.6,2.4,2.3,2.2,2.1 --samples 0 -j 8 --out build/linearity/onset_tt
	$(LINEARITY) held_twotone --corner slow_cold --at vdd=2.7,2.5,2.4,2.3,2.25,2.2 --samples 0 -j 8 --out build/linearity/onset_slow_cold

# the mixer held off for 20 ms after a supply ramp at fast_hot (the datasheet's off state)
held-off: setup layout
	$(SIGNOFF) sim sweeps/off_state.toml held_off --corner fast_hot --samples 0 --out build/off_state

unit: setup
	$(PYTHON) -m pytest -q tests

test: unit layout wiring $(MODEL)
	@echo "open items (signoff/pending):"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# the noise levers on the drawn core, R_Z = R_P and the mirror ratio (doc/nf_levers.rst)
sweep-levers: setup
	$(PYTHON) sweeps/nf_levers.py

# the hand model of the noise figure's floor at slow_hot (doc/failures/noise-figure.rst)
nf-floor:
	$(PYTHON) sweeps/nf_floor.py

# lo-amplitude sweep of the drawn core with the model beside each point (doc/sweep_lo.rst)
sweep-lo: setup layout
	$(PYTHON) sweeps/sweep_lo.py

build/sweep_lo/points.csv:
	$(MAKE) sweep-lo

# the datasheet's curves on the drawn core (doc/curve_*.png), after the lo sweep
datasheet: setup layout build/sweep_lo/points.csv
	$(PYTHON) sweeps/datasheet.py
