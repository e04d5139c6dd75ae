# Receive front-end: `make` runs the chain at tt, `make test` runs what CI runs.
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all chain test pytest probes signoff tools deps layout layout-png crossings ramp-slow bias-states \
	sweeps datasheet-png iip3-check supply-rejection

all: chain

tools:
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set (the IHP SG13G2 kit lives under it)"; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice" || { echo "error: no ihp-sg13g2 kit under PDK_ROOT=$$PDK_ROOT"; exit 1; }
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH; it is the project's sign-off tool"; exit 1; }
	@command -v klayout >/dev/null || { echo "error: klayout is not on PATH; it draws the mixer core"; exit 1; }

deps:
	@$(PYTHON) -c "import numpy, scipy, skrf, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy scipy scikit-rf pytest

chain: tools deps layout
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

# Crossings of the specification's ranges, outside CI

# Each entry is configuration:bench:corner:vdig. lna, tia and pulses run at -20 and 85 C
# whatever the corner's temperature, and power adds its -20 C run, so corners that differ only in
# temperature are run once for those benches.
CROSSING_RUNS := \
	crossings:power:tt:1.08,1.32 crossings:power:slow:1.32 crossings:power:fast:1.08 \
	crossings:power:fast_low:1.08,1.32 crossings:power:ss_bcs_hot:1.08,1.32 \
	crossings:power:ff_wcs_hot:1.08,1.32 crossings:power:fast_cold:1.08,1.32 \
	crossings:sequence:tt:1.08,1.32 crossings:sequence:slow:1.32 crossings:sequence:fast:1.08 \
	crossings:sequence:fast_low:1.08,1.32 crossings:sequence:ss_bcs_cold:1.08,1.32 \
	crossings:sequence:ss_bcs_hot:1.08,1.32 crossings:sequence:ff_wcs_hot:1.08,1.32 \
	crossings:sequence:ff_wcs_cold:1.08,1.32 crossings:sequence:fast_cold:1.08,1.32 \
	crossings:sequence:ss_top_cold:1.08,1.32 crossings:power:ss_top_cold:1.08,1.32 \
	crossings:pulses:ss_top_cold:1.08,1.32 \
	crossings:pulses:tt:1.08,1.32 crossings:pulses:slow:1.32 crossings:pulses:fast:1.08 \
	crossings:pulses:fast_low:1.08,1.32 crossings:pulses:ss_bcs_hot:1.08,1.32 \
	crossings:pulses:ff_wcs_hot:1.08,1.32 crossings:pulses:slow_hot:1.08,1.32 \
	crossings:lna:tt:1.08,1.32 crossings:lna:slow:1.32 crossings:lna:fast:1.08 \
	crossings:lna:fast_low:1.08,1.32 crossings:lna:ss_bcs_hot:1.08,1.32 crossings:lna:ff_wcs_hot:1.08,1.32 \
	crossings:tia:tt:1.08,1.32 crossings:tia:slow:1.32 crossings:tia:fast:1.08 \
	crossings:tia:fast_low:1.08,1.32 crossings:tia:ss_bcs_hot:1.08,1.32 crossings:tia:ff_wcs_hot:1.08,1.32 \
	core:core:fast_low:1.08,1.32 core:core:ss_bcs_cold:1.08,1.32 core:core:ss_bcs_hot:1.08,1.32 \
	core:core:ff_wcs_hot:1.08,1.32 core:core:ff_wcs_cold:1.08,1.32 core:core:fast_cold:1.08,1.32 \
	crossings:chain:slow_hot:1.08,1.32
CROSSINGS_JOBS ?= 4

# signoff sim exits 1 on a missed row and on a failed simulation alike, so the ngspice logs
# are searched to tell them apart. The operating-point fallbacks print "stepping failed"
# warnings in good runs, so only errors, failed measures and stalled steps are counted.
crossings: tools layout
	@mkdir -p build/crossings
	@failed=""; \
	for run in $(CROSSING_RUNS); do \
	  IFS=: read -r config bench corner vdig <<< "$$run"; \
	  name=$$bench-$$corner-$${vdig//,/-}; \
	  echo "== $$bench at $$corner, vdig $$vdig"; \
	  signoff sim crossings/$$config.toml $$bench --corner $$corner --at vdig=$$vdig --samples 0 \
	    -j $(CROSSINGS_JOBS) --out build/crossings/$$name 2>&1 | tee build/crossings/$$name.log \
	    || failed="$$failed $$name"; \
	done; \
	errors=$$(grep -ilE "^error|failed!|timestep too small" build/crossings/*/spec/*/*/run.log); \
	if [ -n "$$errors" ]; then echo "simulator errors in:"; echo "$$errors"; fi; \
	if [ -n "$$failed" ]; then echo "missed a row or failed:$$failed"; fi; \
	test -z "$$failed$$errors"

ramp-slow: tools layout
	@mkdir -p build/crossings
	signoff sim crossings/crossings.toml ramp_slow --corner slow,fast,slow_hot -j 3 \
	  --out build/crossings/ramp_slow 2>&1 | tee build/crossings/ramp_slow.log
	@! grep -ilE "^error|failed!|timestep too small" build/crossings/ramp_slow/spec/*/*/run.log

# DC states of the bias cell, outside CI

# tt_cold is not a crossing. It is kept because the start-up once latched there.
BIAS_STATES_CORNERS := tt slow fast fast_cold ff_wcs_cold ss_bcs_cold tt_cold
BIAS_STATES_JOBS ?= 2

# A run that prints no state count failed, whatever signoff sim returned.
bias-states: tools layout
	@rm -rf build/bias_states && mkdir -p build/bias_states
	@failed=""; \
	for corner in $(BIAS_STATES_CORNERS); do \
	  echo "== bias_states at $$corner, vdig 1.08 and 1.32 V"; \
	  signoff sim crossings/crossings.toml bias_states --corner $$corner --at vdig=1.08,1.32 --samples 0 \
	    -j $(BIAS_STATES_JOBS) --out build/bias_states/$$corner 2>&1 | tee build/bias_states/$$corner.log \
	    || failed="$$failed $$corner"; \
	done; \
	logs=$$(ls build/bias_states/*/spec/bias_states/*/run.log 2>/dev/null); \
	test -n "$$logs" || { echo "error: no run logs in build/bias_states"; exit 1; }; \
	errors=$$(grep -ilE "^error|failed!|timestep too small" $$logs); \
	silent=$$(grep -L "^states = " $$logs); \
	if [ -n "$$errors" ]; then echo "simulator errors in:"; echo "$$errors"; fi; \
	if [ -n "$$silent" ]; then echo "no state count in:"; echo "$$silent"; fi; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; fi; \
	test -z "$$failed$$errors$$silent"

# Datasheet curves at tt, outside CI

MODEL_TT := build/model_tt/spec/model/tt

# The model bench gives the sweeps their tt header and extracted cells. signoff sim also
# exits 1 when a model figure misses its row, so its status is ignored and the files
# are checked by the scripts instead.
sweeps: tools deps
	@test -s $(MODEL_TT)/header.spice -a -s $(MODEL_TT)/cells.spice -a -s build/model_tt/spice/.spiceinit \
	  || { $(MAKE) layout && signoff sim signoff/rx.toml model --corner tt --out build/model_tt || true; }
	$(PYTHON) tools/sweeps.py

datasheet-png: deps
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	@test -s $(MODEL_TT)/model_conversion.log -a -s $(MODEL_TT)/model_lna_noise.txt \
	  || { $(MAKE) tools layout && signoff sim signoff/rx.toml model --corner tt --out build/model_tt || true; }
	$(PYTHON) tools/datasheet_plots.py

# Two-tone IIP3 of the chain at tt, outside CI

# The model bench leaves the tt header and the extracted cells. signoff sim exits 1 when a
# model figure misses its row, so its status is ignored and tools/two_tone.py checks the files.
iip3-check: tools deps
	@test -s build/model_tt/spec/model/tt/header.spice -a -s build/model_tt/spec/model/tt/cells.spice \
	  -a -s build/model_tt/spice/.spiceinit \
	  || { $(MAKE) layout && signoff sim signoff/rx.toml model --corner tt --out build/model_tt || true; }
	$(PYTHON) tools/two_tone.py

# Supply rejection at tt and fast, outside CI

# Each entry is corner:samples:lo_check. signoff sim runs the nominal netlist and its
# first two mismatch seeds, and only tt adds the record with the LO on.
RIPPLE_RUNS := tt:2:1 fast:2:0
RIPPLE_JOBS ?= 2

# signoff sim exits 1 on a missed row and on a failed simulation alike, so the logs are
# searched for the failures. A missed row means that the datasheet's ripple limit no
# longer holds, so the figures are still collected and plotted before the target fails.
supply-rejection: tools deps layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	@rm -rf build/supply_rejection && mkdir -p build/supply_rejection
	@missed=""; \
	for run in $(RIPPLE_RUNS); do \
	  IFS=: read -r corner samples check <<< "$$run"; \
	  name=$$corner-$$samples-$$check; \
	  echo "== supply_ripple at $$corner, $$samples samples, LO check $$check"; \
	  signoff sim benches/supply_ripple.toml supply_ripple --corner $$corner --samples $$samples \
	    --at lo_check=$$check -j $(RIPPLE_JOBS) --out build/supply_rejection/$$name 2>&1 \
	    | tee build/supply_rejection/$$name.log || missed="$$missed $$name"; \
	done; \
	errors=$$(grep -ilE "^error|failed!|timestep too small|^supply_rejection:" \
	  build/supply_rejection/*/spec/*/*/run.log build/supply_rejection/*/spec/*/*/post.log); \
	figures=$$(ls build/supply_rejection/*/spec/*/*/tones.txt | wc -l); \
	if [ -n "$$errors" ]; then echo "simulator or post-processing errors in:"; echo "$$errors"; exit 1; fi; \
	if [ "$$figures" -ne 6 ]; then echo "error: $$figures of 6 runs left their records"; exit 1; fi; \
	$(PYTHON) tools/supply_rejection.py --collect build/supply_rejection | tee build/supply_rejection/figures.txt || exit 1; \
	$(PYTHON) tools/supply_rejection_plot.py || exit 1; \
	if [ -n "$$missed" ]; then echo "a ripple limit row is missed in:$$missed"; exit 1; fi
