CONFIG := signoff/hagvco.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := build/venv
PYTHON := $(VENV)/bin/python3

# the benches' Python (measure/) runs as python3 from the venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: typical check test signoff slowramp crossings layout rules logic flow corners
.DEFAULT_GOAL := typical

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest

# whole VCO at typical, no mismatch: function, then the tuning table (MHz)
typical: $(PYTHON)
	signoff sim $(CONFIG) func --corner tt --samples 0
	signoff sim $(CONFIG) tune --corner tt --samples 0 || echo "tune: rows missed at tt, listed in signoff/pending"
	@echo "tuning table at tt, MHz:"
	@cat build/signoff/hagvco.sim.tune/spec/tune/tt/tune_table.txt

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# every check: the tests, the layouts and their own rules, then the whole sign-off run
check: test rules signoff

# LAYOUT
# KLayout scripts on the kit's PCells; the GDS stays in build/
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
BLOCKS := lshift ring
GDS := $(BLOCKS:%=build/layout/%.gds)

layout: $(GDS) build/layout/ring_merged.spice

# Magic's extraction of the ring with its fingers merged, which every row of the VCO simulates
build/layout/ring_merged.spice: build/layout/ring.gds layout/merge_fingers.py cells/ring.spice
	signoff extract signoff/ring.toml ring
	python3 layout/merge_fingers.py build/extracted/ring.spice $@

build/layout/%.gds: layout/%.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r $< -rd gds=$@

# LU.b and the wide-line spacing, by the project's own script on every GDS
rules: $(GDS)
	set -e; for gds in $(GDS); do klayout -b -r layout/rules.py -rd gds=$$gds; done

signoff: $(PYTHON) layout
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	@echo "-------------------------"
	set -e; for config in $(CONFIGS); do signoff run $$config; done

# outside CI: the regulator alone on a 20 us supply ramp, at every corner
CORNERS := tt ss_cold ss_hot ff_cold
slowramp: $(PYTHON)
	for corner in $(CORNERS); do signoff sim $(CONFIG) reg_slowramp --corner $$corner --samples 0 || exit 1; done

# outside CI: each block's shortest bench at the crossings of the specification's ranges
CROSSINGS := ss_cold ff_hot_low ss_bcs ff_wcs
CROSSING_BENCHES := vtoi_dc reg_dc ring_tune lshift_band0
crossings: $(PYTHON)
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim signoff/crossings/crossings.toml $$bench --corner $$corner --samples 0 || exit 1; done; done


# BAND SEARCH
# Icarus benches around the model, on the model's figures of each corner (hand-written test
# figures until model/corners is generated)
LOGIC_FIGURES ?= tests/cases/search
logic:
	benches/logic_sim.sh $(LOGIC_FIGURES)

# the stock OpenROAD flow to a routed layout in build/flow, then slack at slow and fast
flow:
	flow/run.sh

# the model's figure files, from the tune bench of each corner
corners: $(PYTHON)
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) tune --corner $$corner --samples 0 || exit 1; \
	  $(PYTHON) -m measure.model_figures model/corners/$$corner.txt \
	    build/signoff/hagvco.sim.tune/spec/tune/$$corner/command.log || exit 1; done
