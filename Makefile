CONFIG := signoff/hagvco.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: typical check test signoff slowramp
.DEFAULT_GOAL := typical

# whole VCO at typical, no mismatch: function, then the tuning table (MHz)
typical:
	signoff sim $(CONFIG) func --corner tt --samples 0
	signoff sim $(CONFIG) tune --corner tt --samples 0
	@cat build/signoff/hagvco.sim.tune/spec/tune/tt/tune_table.txt

test:
	$(PYTHON) -m pytest -q tests

# every check: the tests, then the whole sign-off run
check: test signoff

signoff:
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	@echo "-------------------------"
	set -e; for config in $(CONFIGS); do signoff run $$config; done

# outside CI: the regulator alone on a 20 us supply ramp, at every corner
CORNERS := tt ss_cold ss_hot ff_cold
slowramp:
	for corner in $(CORNERS); do signoff sim $(CONFIG) reg_slowramp --corner $$corner --samples 0 || exit 1; done
