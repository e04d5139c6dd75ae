# Receive front-end: `make` runs the chain at tt, `make test` runs what CI runs.
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all chain test pytest probes signoff tools deps layout layout-png

all: chain

tools:
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set (the IHP SG13G2 kit lives under it)"; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice" || { echo "error: no ihp-sg13g2 kit under PDK_ROOT=$$PDK_ROOT"; exit 1; }
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH; it is the project's sign-off tool"; exit 1; }
	@command -v klayout >/dev/null || { echo "error: klayout is not on PATH; it draws the mixer core"; exit 1; }

deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

chain: tools deps
	@mkdir -p build
	signoff sim signoff/rx.toml chain --corner tt --samples 0 | tee build/chain_tt.log
	@grep -E "cg_db|lo_rejection_db|power_mw" build/chain_tt.log || { echo "error: the chain printed no figures"; exit 1; }

pytest: deps
	$(PYTHON) -m pytest -q tests

KLAYOUT := KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r

layout: tools
	$(KLAYOUT) layout/mixer_core.py
	@test -s build/layout/mixer_core.gds || { echo "error: the layout script wrote no GDS"; exit 1; }

layout-png: layout
	$(KLAYOUT) layout/plot.py

probes:
	$(PYTHON) tools/probes.py --check

signoff: tools layout
	@mkdir -p build
	@failed=0; \
	for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  echo "== signoff run $$config"; \
	  signoff run $$config 2>&1 | tee $$log || failed=1; \
	  tail -n 1 $$log | grep -q "^SIGNOFF \(PASS\|OPEN\)" || failed=1; \
	done; \
	echo "== signoff/pending: figures not met and parts not built yet"; \
	cat signoff/pending; \
	exit $$failed

test: tools deps layout pytest probes signoff
