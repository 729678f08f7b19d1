# NAGEL make targets

PYTHON ?= $(shell test -x build/venv/bin/python && echo build/venv/bin/python || echo python3)
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/nagel.toml
TYPICAL_BENCHES := regulation loop step iq psrr

.PHONY: typical test pytest signoff pending tools plots results crossings clean

# regulator at typical, main figures
typical: tools
	@for bench in $(TYPICAL_BENCHES); do \
	  echo "== $$bench at typical (schematic)"; \
	  $(SIGNOFF) sim $(MAIN) $$bench --corner typical --out build/typical/$$bench || exit 1; \
	done

# everything CI runs, the open items printed even when a run fails
test: tools pytest
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

# own tests of the bench measurements
pytest:
	@echo "== pytest"
	$(PYTHON) -m pytest -v tests

# whole sign-off on every configuration
signoff: tools
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# open items
pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# tools that CI needs on PATH
tools:
	@for tool in $(SIGNOFF) ngspice; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done

clean:
	rm -rf build/signoff build/typical

# plots and results table from the last sign-off run
plots:
	$(PYTHON) scripts/plots.py

results:
	$(PYTHON) scripts/results_table.py

# crossings of the ranges, once and outside CI, recorded with their misses
crossings: tools
	-$(SIGNOFF) run crossings/nagel_crossings.toml
	$(PYTHON) scripts/crossings_table.py
