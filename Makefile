# nextquadmixer: tables, main run, tests and recorded design runs

SHELL := bash
.SHELLFLAGS := -o pipefail -c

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

# Recorded design runs. Each prints its figures and keeps them in build/runs/NAME.log; the
# results are copied into doc/recorded_runs.rst with the date and the corner, failures too.
.PHONY: ron offset-step duty-skew late-window step-size late-lo

define record
	@mkdir -p $(RUNS)
	( $(2) ) 2>&1 | tee $(RUNS)/$(1).log
endef

ron:
	$(call record,ron,for corner in tt ss_cold ff_hot; do $(SIM) swquad_ron --corner $$corner --out $(RUNS)/ron.$$corner; done)

offset-step:
	$(call record,offset-step,$(SIM) offset_step --corner tt --at vstep=0,5m --out $(RUNS)/offset-step)

duty-skew:
	$(call record,duty-skew,for corner in ss_cold ff_hot; do $(SIM) phase --corner $$corner --at flo=9.6e8 --at lo_duty=0.48,0.5,0.52 --out $(RUNS)/duty-skew.$$corner; done)

late-window:
	$(call record,late-window,for corner in tt ss_cold ff_hot; do $(SIM) rx_mid --corner $$corner --at settle=300n,500n --out $(RUNS)/late-window.$$corner; done)

step-size:
	$(call record,step-size,$(SIM) rx_mid --corner tt --at tmax=2p,5p --out $(RUNS)/step-size)

late-lo:
	$(call record,late-lo,$(SIM) phase --corner tt --at lo_delay=205n --at tstop=620n --out $(RUNS)/late-lo)
