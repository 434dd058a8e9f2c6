# nextquadmixer: tables, main run, tests and recorded design runs

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/nextquadmixer.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := $(SIGNOFF) sim $(CONFIG)
RUNS := build/runs

.PHONY: all tables run test pytest signoff pending

all: tables

tables:
	$(PYTHON) sizing/gmid.py --out build/tables
	$(PYTHON) sizing/delay.py --out build/tables

# whole chain at tt, LO 0.9 GHz
run:
	$(SIM) rx_mid --corner tt

test: tables pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration runs whole; the pending list is printed whatever the verdicts
signoff:
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "--- signoff/pending"; cat signoff/pending
