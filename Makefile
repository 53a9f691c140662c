CONFIG := signoff/hagvco.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: typical check test signoff
.DEFAULT_GOAL := typical

# whole VCO at typical: function, then the tuning table
typical:
	signoff sim $(CONFIG) func --corner tt
	signoff sim $(CONFIG) tune --corner tt

test:
	$(PYTHON) -m pytest -q tests

# every check: the tests, then the whole sign-off run
check: test signoff

signoff:
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	@echo "-------------------------"
	set -e; for config in $(CONFIGS); do signoff run $$config; done
