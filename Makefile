PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function settle loop gain iq offset noise psrr

.PHONY: all typical test pytest signoff pending clean

all: typical

# The whole buffer at tt: every bench once, and one table of the results
typical:
	$(SIGNOFF) sim signoff/hawfold.toml $(BENCHES) --corner tt --out build/typical
	@cat build/typical/spec/table.md

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration, whole. Only SIGNOFF PASS is signed off; OPEN exits 0.
signoff:
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
