PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?=
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CODES_RUN := build/signoff/kazdel.sim.codes/spec/codes/tt
PDK_ROOT ?= /opt/pdk
KLAYOUT ?= klayout
OPENVAF ?= openvaf

.PHONY: all build channel test unit signoff mismatch skew clean

all: build channel

# LAYOUT AND MODEL
# Always redrawn and recompiled, because a planted fault patches its sources in a copy whose outputs may look newer.
build:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/kazdel_delay.py
	@mkdir -p build/osdi
	$(OPENVAF) models/kazdel_delay.va -o build/osdi/kazdel_delay.osdi

# DELAY AT EACH CODE, TYPICAL CORNER
channel:
	$(SIGNOFF) sim signoff/kazdel.toml codes --corner tt --samples 0
	SIGNOFF_DIR=$(CODES_RUN) $(PYTHON) -m kazdel.post codes

# MISMATCH SWEEP, OUTSIDE CI
# A sample that misses a row still counts, so the summary runs whatever the sweep's verdict.
mismatch:
	@mkdir -p build; for corner in tt ss_cold; do \
	  $(SIGNOFF) sim signoff/kazdel.toml codes --corner $$corner --samples 100 $(if $(JOBS),-j $(JOBS)) --out build/mismatch/$$corner \
	    > build/mismatch-$$corner.log 2>&1; echo "== $$corner, sweep exit $$?"; \
	  $(PYTHON) -m kazdel.mismatch build/mismatch/$$corner/spec/values.csv || exit 1; done

# SKEW TABLE, OUTSIDE CI
# A corner whose run fails becomes a row of doc/skew.rst, which is written before the exit status reports it.
skew: build
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m kazdel.skew

test: build unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do echo "== $$config"; $(SIGNOFF) run $$config; done

clean:
	rm -rf build
