CONFIG := signoff/hagvco.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := build/venv
PYTHON := $(VENV)/bin/python3

# the benches' Python (measure/) runs as python3 from the venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: typical check test signoff slowramp crossings layout rules sweep corners logic mutants flow plots
.DEFAULT_GOAL := typical

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest

# whole VCO at typical, no mismatch: function, then the tuning table (MHz); every row simulates the
# drawn ring and level shifter, so their layouts and the ring's extraction come first
typical: $(PYTHON) layout
	signoff sim $(CONFIG) func --corner tt --samples 0
	signoff sim $(CONFIG) tune --corner tt --samples 0 || echo "tune: rows missed at tt, listed in signoff/pending"
	@echo "tuning table at tt, MHz:"
	@cat build/signoff/hagvco.sim.tune/spec/tune/tt/tune_table.txt

# .ci/timed prints each part's wall and CPU time, so that a CI log shows where the budget goes
test: $(PYTHON)
	.ci/timed "tests" $(PYTHON) -m pytest -q tests

# every check: the tests, the layouts and their own rules, then the whole sign-off run
check: test rules signoff

# LAYOUT
# KLayout scripts on the kit's PCells; the GDS stays in build/
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
BLOCKS := lshift ring
GDS := $(BLOCKS:%=build/layout/%.gds)

layout: $(GDS) build/layout/ring_merged.spice

# Magic's extraction of the ring with its fingers merged, which every row of the VCO simulates
build/layout/ring_merged.spice: build/layout/ring.gds layout/merge_fingers.py cells/ring.spice layout/extract.toml
	signoff extract layout/extract.toml ring
	python3 layout/merge_fingers.py build/extracted/ring.spice $@

build/layout/%.gds: layout/%.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r $< -rd gds=$@

# LU.b and the wide-line spacing, by the project's own script on every GDS
rules: $(GDS)
	.ci/timed "kit rules" sh -c 'set -e; for gds in $(GDS); do klayout -b -r layout/rules.py -rd gds=$$gds; done'

signoff: $(PYTHON) layout
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	@echo "-------------------------"
	set -e; for config in $(CONFIGS); do .ci/timed "signoff run $$config" signoff run $$config; done

# outside CI: the regulator alone on a 20 us supply ramp, at every corner
CORNERS := tt ss_cold ss_hot ff_cold
slowramp: $(PYTHON)
	for corner in $(CORNERS); do signoff sim $(CONFIG) reg_slowramp --corner $$corner --samples 0 || exit 1; done

# outside CI: the model over 61 control points a band at each corner, from the model files of the
# last tune runs, a CSV a corner in build/sweep/. A signoff run leaves every corner's file; a
# signoff sim run only its own, so after one run: make sweep MODEL_CORNERS=tt (and corners)
MODEL_CORNERS := $(CORNERS)
sweep: $(PYTHON)
	python3 -m measure.sweep $(MODEL_CORNERS)

# outside CI: those model files into model/corners/, for the band search's bench
corners: $(PYTHON)
	python3 -m measure.corners $(MODEL_CORNERS)

# outside CI: the datasheet's plots, from the last signoff run's tune figures and the model's sweep
# of the same run (RUN names the run in the image), the two drawn blocks, and the band search as
# the last flow run routed it (make flow)
RUN ?= the last signoff run
plots: $(PYTHON) sweep layout
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) -m measure.plot_tuning build/signoff/hagvco/spec/tune build/sweep doc/tuning_curves.png "$(RUN)"
	for block in $(BLOCKS); do KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/plot.py \
	  -rd gds=build/layout/$$block.gds -rd png=doc/layout_$$block.png || exit 1; done
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/plot.py \
	  -rd gds=build/flow/results/ihp-sg13g2/band_search/base/6_final.gds -rd png=doc/layout_band_search.png

# outside CI: each block's shortest bench at the crossings of the specification's ranges
CROSSINGS := ss_cold ff_hot_low ss_bcs ff_wcs
CROSSING_BENCHES := vtoi_dc reg_dc ring_tune lshift_band0
crossings: $(PYTHON)
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim signoff/crossings/crossings.toml $$bench --corner $$corner --samples 0 || exit 1; done; done


# BAND SEARCH
# Icarus benches around the model, on the model's figures of each corner (model/corners)
LOGIC_FIGURES ?= model/corners
logic:
	benches/logic_sim.sh $(LOGIC_FIGURES)

# outside CI: every deliberate test bug of the search (tests/faults/search_*.patch) on a copy
# under build/mutants, each through the same bench; one line of failures a bug
mutants:
	benches/logic_mutants.sh $(LOGIC_FIGURES)

# the stock OpenROAD flow to a routed layout in build/flow, then slack at slow and fast
flow:
	flow/run.sh

