# nextquadmixer: tables, main run, tests and recorded design runs

SHELL := bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/nextquadmixer.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := $(SIGNOFF) sim $(CONFIG)
RUNS := build/runs

.PHONY: all venv tables gds extract layout-plot plots run test pytest signoff pending

all: tables

tables:
	$(PYTHON) sizing/gmid.py --out build/tables
	$(PYTHON) sizing/delay.py --out build/tables

# lo_core layout (build/gds/lo_core.gds) and its picture for the docs. LVS compares the layout
# with build/lvs/, the six lo_core files less their estimated wire loads (cw_ lines).
LO_CORE := lo_core clkbuf div2 enretime phasegen swquad

gds:
	$(PYTHON) layout/lo_core.py
	mkdir -p build/lvs
	for cell in $(LO_CORE); do grep -v '^cw_' ip/$$cell.spice > build/lvs/$$cell.spice; done

# Magic's flat extraction, then its parallel fingers merged into one instance each (m and
# mult), the netlist that every row simulates. It matches Magic's own to the printed digit and
# runs about 2.6 times faster.
# signoff extract refuses a configuration whose own netlist is not there yet, so Magic's runs
# from a copy without that key.
extract: gds
	grep -v '^extracted = ' signoff/lo_core.toml > build/lo_core_magic.toml
	$(SIGNOFF) extract build/lo_core_magic.toml lo_core
	$(PYTHON) layout/merge_fingers.py build/extracted/lo_core.spice build/extracted/lo_core_merged.spice

layout-plot: gds
	$(PYTHON) doc/plots/layout_plot.py

# The datasheet's plots from the last sign-off run of nextquadmixer (make test) and the drawn
# core. COMMIT names that run in the captions, so give it when the tree has moved on since.
COMMIT ?= $(shell git rev-parse --short HEAD)

plots:
	$(PYTHON) doc/plots/make_plots.py $(COMMIT) build/signoff/nextquadmixer

# Python packages in a venv of the project's own, so that a fresh clone with an empty HOME runs
VENV := build/venv

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 $(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# whole chain at tt, LO 0.9 GHz, on the drawn core's extraction
run: venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(MAKE) --no-print-directory extract
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(SIM) rx_mid --corner tt --at vdd=1.8 -j 1 --out build/run

test: tables extract pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, all of them at once, because lo_core's five runs would
# otherwise wait for the other's last runs on a mostly idle machine. The cores are shared out so
# that no more than 8 ngspice processes run together (two configurations at -j 8 each slowed
# every run by 9 to 19 %). lo_core alone at -j 5 and then nextquadmixer at -j 8 was no faster,
# because a mismatch set's phase run took 375 s at 7 runs at once and 425 s at 8, the same
# throughput. Each log is printed when every run has ended, then the pending list, whatever
# the verdicts.
signoff:
	@mkdir -p build; pids=; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    case $$name in nextquadmixer) jobs=7 ;; lo_core) jobs=1 ;; \
	        *) echo "signoff: no share of the cores for $$name" >&2; exit 1 ;; esac; \
	    $(SIGNOFF) run $$config -j $$jobs > build/$$name.signoff.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "--- signoff/pending"; cat signoff/pending

# Recorded design runs. A missed row does not stop a target. Each prints its figures and keeps
# them in build/runs/TARGET.log; the results are copied into doc/recorded_runs.rst with the
# corner, failures too.
.PHONY: ron offset-step offset-settle duty-skew late-window step-size late-lo en-toggle clkbuf-idle tia-bias preset-span stuck-start merge-check long-run
.PHONY: release-held
.PHONY: clock-mismatch divider-margin short-vs-chain pvt-scan window-step clock-range tolerance-check
RECORD = mkdir -p $(RUNS) && exec > >(tee $(RUNS)/$@.log) 2>&1 &&

# lo_core open loop on the extraction, every vc_k forced to its phase's settled value: each
# pulse's width change over its window change, with clkbuf's servo held and stepped by -0.1, 0
# and +0.1 V (about 1 % of window each way), and the widths at both ends of the OTA's range, at
# every corner and LO end, at most 3 ngspice runs at once. WINDOW_VC gives vc0 to vc3 for a
# corner and LO end, the settled values of phase_short on the extraction of b3050ac.
WINDOW_VC = f() { case $$1.$$2 in \
    tt.7e8) echo 0.78 0.75 0.84 0.76 ;; tt.9.6e8) echo 0.78 0.77 0.84 0.77 ;; \
    ss_cold.7e8) echo 0.86 0.85 0.89 0.87 ;; ss_cold.9.6e8) echo 1.01 1.00 1.04 1.01 ;; \
    ss_hot.7e8) echo 0.65 0.66 0.68 0.66 ;; ss_hot.9.6e8) echo 0.68 0.67 0.71 0.67 ;; \
    ff_cold.7e8) echo 1.06 1.03 1.08 1.01 ;; ff_cold.9.6e8) echo 1.04 1.03 1.06 1.02 ;; \
    ff_hot.7e8) echo 0.75 0.75 0.81 0.74 ;; ff_hot.9.6e8) echo 0.76 0.79 0.88 0.73 ;; \
    *) echo "WINDOW_VC: no settled vc for $$1 at $$2" >&2; exit 1 ;; esac; }; f

window-step:
	$(RECORD) for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	    for flo in 7e8 9.6e8; do \
	        vcs=($$($(WINDOW_VC) $$corner $$flo)) || exit 1; \
	        $(SIM) window_step --corner $$corner --at flo=$$flo --at vcs0=$${vcs[0]} --at vcs1=$${vcs[1]} \
	            --at vcs2=$${vcs[2]} --at vcs3=$${vcs[3]} --at vstep=-0.1,0,0.1 -j 3 \
	            --out $(RUNS)/$@.$$corner.$$flo; \
	    done; \
	    $(SIM) window_step --corner $$corner --at flo=7e8,9.6e8 --at vcall=0.4,1.3 -j 3 \
	        --out $(RUNS)/$@.ends.$$corner; \
	done; \
	status=0; for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	    echo "== $$corner"; \
	    $(PYTHON) tools/window_step.py $(RUNS)/$@.$$corner.7e8 $(RUNS)/$@.$$corner.9.6e8 \
	        $(RUNS)/$@.ends.$$corner || status=1; \
	done; exit $$status

# A corner's own supply. The phase and rx_mid benches also hold the crossed-supply rows, so a
# run at one corner names its supply to stay a single point.
CORNER_VDD = f() { case $$1 in tt) echo 1.8 ;; ss_*) echo 1.62 ;; ff_*) echo 1.98 ;; esac; }; f

# The sign-off's own setting (ngspice's defaults at a 20 ps maximum step) beside a reltol 1e-4
# reference: phase_short at 0.9 GHz and rx's gates at both LO ends, tt and ss_cold, and irr's 20
# mismatch sets at ss_cold. Each point's high times must stay within 0.05 % and its centre error
# within 0.1 degree of the reference. The irr sets take two runs of three at a time, beside two
# runs of phase_short and rx, so at most 8 ngspice runs are under way. CANDIDATE puts another
# setting on the own runs, for example CANDIDATE="--at tmax=10p".
TOLERANCE := --at reltol=1e-4
CANDIDATE ?=

tolerance-check:
	$(RECORD) rm -rf $(RUNS)/$@ && pids=; \
	$(SIM) irr --corner ss_cold --samples 20 $(CANDIDATE) -j 3 --out $(RUNS)/$@/irr.own & pids="$$pids $$!"; \
	$(SIM) irr --corner ss_cold --samples 20 $(TOLERANCE) -j 3 --out $(RUNS)/$@/irr.reference & pids="$$pids $$!"; \
	for corner in tt ss_cold; do vdd=$$($(CORNER_VDD) $$corner); \
	    for setting in own reference; do at="$(CANDIDATE)"; [ $$setting = reference ] && at="$(TOLERANCE)"; \
	        $(SIM) phase_short --corner $$corner --at vdd=$$vdd --at flo=9e8 $$at -j 1 \
	            --out $(RUNS)/$@/phase_short.$$corner.$$setting & short=$$!; \
	        $(SIM) rx --corner $$corner --at vdd=$$vdd --at flo=7e8,9.6e8 $$at -j 1 \
	            --out $(RUNS)/$@/rx.$$corner.$$setting; wait $$short; \
	done; done; wait $$pids; \
	$(PYTHON) tools/tolerance_check.py $(RUNS)/$@/*

ron:
	$(RECORD) for corner in tt ss_cold ff_hot; do \
	    $(SIM) swquad_ron --corner $$corner --out $(RUNS)/$@.$$corner; done

offset-step:
	$(RECORD) $(SIM) offset_step --corner tt --at vstep=0,5m --out $(RUNS)/$@.sim

duty-skew:
	$(RECORD) for corner in ss_cold ff_hot; do \
	    $(SIM) phase --corner $$corner --at vdd=$$($(CORNER_VDD) $$corner) --at flo=9.6e8 \
	        --at lo_duty=0.48,0.5,0.52 --out $(RUNS)/$@.$$corner; done

# The 2xLO at the ends of its stated range, LO 0.96 GHz: a 0.8 V square and 0.8 and 1.8 Vpp
# sines at ss_cold and ss_hot, and 48 and 52 % duty at ss_cold and ff_cold
clock-range:
	$(RECORD) pids=; for corner in ss_cold ss_hot; do \
	    vdd=$$($(CORNER_VDD) $$corner); \
	    $(SIM) phase --corner $$corner --at vdd=$$vdd --at flo=9.6e8 --at lo_amp=0.8 -j 1 \
	        --out $(RUNS)/$@.square.$$corner & pids="$$pids $$!"; \
	    $(SIM) phase --corner $$corner --at vdd=$$vdd --at flo=9.6e8 --at lo_amp=0.8,1.8 --at lo_sine=1 -j 2 \
	        --out $(RUNS)/$@.sine.$$corner & pids="$$pids $$!"; \
	done; for corner in ss_cold ff_cold; do \
	    $(SIM) phase --corner $$corner --at vdd=$$($(CORNER_VDD) $$corner) --at flo=9.6e8 --at lo_duty=0.48,0.52 -j 2 \
	        --out $(RUNS)/$@.duty.$$corner & pids="$$pids $$!"; \
	done; wait $$pids

# the phase bench run to 1 us at every corner and LO end, against the rows' 300 ns
long-run:
	$(RECORD) for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	    $(SIM) phase --corner $$corner --at vdd=$$($(CORNER_VDD) $$corner) --at flo=7e8,9.6e8 \
	        --at settle=300n,1u --out $(RUNS)/$@.$$corner; done

# phase_short against the whole-chain phase bench (TIAs in), 0.96 GHz, over the same window
# (phase_short runs to its settle plus 20 LO periods)
short-vs-chain:
	$(RECORD) pids=; for corner in tt ss_cold ss_hot; do \
	    vdd=$$($(CORNER_VDD) $$corner); \
	    $(SIM) phase --corner $$corner --at flo=9.6e8 --at vdd=$$vdd -j 1 --out $(RUNS)/$@.short.$$corner & pids="$$pids $$!"; \
	    $(SIM) phase_chain --corner $$corner --at flo=9.6e8 --at vdd=$$vdd --at tstop=320.833n -j 1 \
	        --out $(RUNS)/$@.chain.$$corner & pids="$$pids $$!"; \
	done; wait $$pids; \
	for corner in tt ss_cold ss_hot; do \
	    $(PYTHON) tools/compare_phase.py $(RUNS)/$@.short.$$corner $(RUNS)/$@.chain.$$corner; done

# each corner's own window against one 200 ns later (rx opens at 300 ns below 1.7 V)
late-window:
	$(RECORD) for corner in tt ss_cold ff_hot; do \
	    case $$corner in ss_cold) windows=300n,500n ;; *) windows=250n,450n ;; esac; \
	    $(SIM) rx_mid --corner $$corner --at vdd=$$($(CORNER_VDD) $$corner) --at settle=$$windows \
	        --out $(RUNS)/$@.$$corner; done

offset-settle:
	$(RECORD) $(SIM) offset --corner tt --samples 2 --at settle=150n,250n --out $(RUNS)/$@.sim

step-size:
	$(RECORD) $(SIM) rx_mid --corner tt --at vdd=1.8 --at tmax=2p,5p,20p --out $(RUNS)/$@.sim

# whole chain with every baseband node and output held at VDD before en rises
stuck-start:
	$(RECORD) for corner in tt ss_cold; do \
	    $(SIM) rx_stuck --corner $$corner --out $(RUNS)/$@.$$corner; done

late-lo:
	$(RECORD) $(SIM) phase --corner tt --at vdd=1.8 --at lo_delay=205n --at tstop=560n --out $(RUNS)/$@.sim

# en high at 5 ns, low at 400 ns, high at 500 ns with the 2xLO running, at every corner and
# 0.96 GHz, two runs at a time. Each prints the overlap from en's fall on (overlap_fall_ps) and
# after the second rise (overlap_after_ps), and the divider's least high and greatest low
# after the second rise (div_high_min_v, div_low_max_v).
TOGGLE_PAIRS := "tt ss_cold" "ss_hot ff_hot" "ff_cold"

en-toggle:
	$(RECORD) for pair in $(TOGGLE_PAIRS); do \
	    pids=; for corner in $$pair; do \
	        $(SIM) phase_toggle --corner $$corner --at vdd=$$($(CORNER_VDD) $$corner) --at flo=9.6e8 \
	            -j 1 --out $(RUNS)/$@.$$corner > $(RUNS)/$@.$$corner.log 2>&1 & pids="$$pids $$!"; \
	    done; wait $$pids; \
	done; \
	for pair in $(TOGGLE_PAIRS); do for corner in $$pair; do \
	    echo "== $$corner"; cat $(RUNS)/$@.$$corner.log; done; done

# clkbuf input and supply current with en low and a full-swing 2xLO, at every corner
clkbuf-idle:
	$(RECORD) for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	    $(SIM) clkbuf_idle --corner $$corner --out $(RUNS)/$@.$$corner; done

# phase and rx_mid over process, supply and temperature, each process at its own res/cap corner.
# PVT_BENCHES=phase runs the phase half alone.
PVT_BENCHES ?= phase rx_mid
PVT_POINTS := --at vdd=1.62,1.98 --at temp=-40,27,85

pvt-scan:
	$(RECORD) for corner in ss_cold tt ff_cold; do \
	    for bench in $(PVT_BENCHES); do \
	        case $$bench in phase) lo="--at flo=7e8,9.6e8" ;; *) lo= ;; esac; \
	        $(SIM) $$bench --corner $$corner $(PVT_POINTS) $$lo --out $(RUNS)/$@.$$bench.$$corner; \
	    done; done

# the phase bench on Magic's own extraction and on the merged one, tt and ss_cold, 0.96 GHz
merge-check: extract
	$(RECORD) for corner in tt ss_cold; do \
	    $(SIGNOFF) sim build/lo_core_magic.toml phase --corner $$corner --at flo=9.6e8 -j 1 \
	        --out $(RUNS)/$@.magic.$$corner; \
	    $(SIGNOFF) sim signoff/lo_core.toml phase --corner $$corner --at flo=9.6e8 -j 1 \
	        --out $(RUNS)/$@.merged.$$corner; done

# clkbuf and div2 alone at their wire loads, open loop, LO 0.9 GHz, 20 mismatch sets
clock-mismatch:
	$(RECORD) for corner in tt ss_cold; do \
	    $(SIM) clock_path --corner $$corner --at flo=9e8 --samples 20 --out $(RUNS)/$@.$$corner; done

# The same at ss_cold without mismatch, up to a 2.3 GHz 2xLO
divider-margin:
	$(RECORD) $(SIM) clock_path --corner ss_cold --at flo=7e8,9.6e8,1.15e9 --out $(RUNS)/$@.sim

# Variants of one cell, written to build/runs by tools/variant.py
PRESET_DIODE := xpre vpd vpd vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
PRESET_OFFSET := xrofs vpre vpd vss sky130_fd_pr__res_high_po w=0.35 l=10.33
TIA_MIRROR_I := xoib ibias_tia_i ng vss vss sky130_fd_pr__nfet_01v8 w=16 l=1
TIA_MIRROR_Q := xoqb ibias_tia_q ng vss vss sky130_fd_pr__nfet_01v8 w=16 l=1

# TIA bias at 0.7 and 1.3 times its value (one of the two mirror devices resized): S11 and gain
# at tt, both LO ends
tia-bias:
	$(RECORD) for scale in 0.7:6.4 1.3:25.6; do \
	    width=$${scale#*:}; \
	    config=$$($(PYTHON) tools/variant.py $@-$${scale%:*} bias \
	        "$(TIA_MIRROR_I)=>$(subst w=16 ,w=$$width ,$(TIA_MIRROR_I))" \
	        "$(TIA_MIRROR_Q)=>$(subst w=16 ,w=$$width ,$(TIA_MIRROR_Q))") || exit 1; \
	    echo "TIA bias x$${scale%:*}"; \
	    $(SIGNOFF) sim $$config rx --corner tt --at flo=7e8,9.6e8 --out $(RUNS)/$@-$${scale%:*}.sim; \
	done

# Integrator preset moved to about 0.3 V and 1.2 V (a poly divider in place of the preset
# diode and its offset resistor), phase bench at ss_cold and 0.7 GHz, the slowest case
preset-span:
	$(RECORD) for end in low:16 high:206; do \
	    config=$$($(PYTHON) tools/variant.py preset-$${end%:*} dcc \
	        "$(PRESET_OFFSET)=>xrofs vpre vpd vss sky130_fd_pr__res_high_po w=0.35 l=0.5" \
	        "$(PRESET_DIODE)=>xpre vpd vss vss sky130_fd_pr__res_high_po w=0.35 l=$${end#*:}") || exit 1; \
	    echo "preset $${end%:*}"; \
	    $(SIGNOFF) sim $$config phase --corner ss_cold --at flo=7e8 --out $(RUNS)/preset-$${end%:*}.sim; \
	done

# A deliberate test bug on a copy of dcc, to show that the loop_release row fails it: the
# release delay's pull-up takes vdd on its gate, so the delay never charges and dcc's
# averagers and integrators are never released. rx at tt and 0.96 GHz.
RELEASE_PULLUP := xdp dtop enb vdd vdd

release-held:
	$(RECORD) config=$$($(PYTHON) tools/variant.py $@ dcc "$(RELEASE_PULLUP)=>xdp dtop vdd vdd vdd") || exit 1; \
	$(SIGNOFF) sim $$config rx --corner tt --at vdd=1.8 --at flo=9.6e8 -j 1 --out $(RUNS)/$@.sim

# Long records on the real-number model, with its parameters from block simulations at tt that
# the target runs itself: swquad_ron, tia_pair, and phase_short on the extracted core at five
# LO frequencies and at 48 and 52 % 2xLO duty (0.9 GHz). Every phase_short run costs 140 to
# 230 CPU s, so the target takes about 25 minutes on one core.
.PHONY: model-records
MODEL_RUNS := $(RUNS)/model-records

model-records: extract
	$(RECORD) rm -rf $(MODEL_RUNS) && \
	$(SIM) swquad_ron --corner tt -j 1 --out $(MODEL_RUNS)/ron && \
	$(SIM) tia_pair --corner tt -j 1 --out $(MODEL_RUNS)/tia && \
	$(SIM) phase_short --corner tt --at flo=7e8,7.8e8,8.6e8,9e8,9.6e8 -j 1 --out $(MODEL_RUNS)/flo && \
	$(SIM) phase_short --corner tt --at flo=9e8 --at lo_duty=0.48,0.52 -j 1 --out $(MODEL_RUNS)/duty && \
	$(PYTHON) model/records.py $(MODEL_RUNS)
