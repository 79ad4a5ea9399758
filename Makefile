PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?=
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CODES_RUN := build/signoff/kazdel.sim.codes/spec/codes/tt
PDK_ROOT ?= /opt/pdk
KLAYOUT ?= klayout
OPENVAF ?= openvaf
FLOW_HOME ?= /opt/orfs/flow

.PHONY: all build layout element ctrl channel test unit signoff mismatch crossings skew sensitivity plots tables rc clean

all: build channel

# LAYOUT, ITS EXTRACTION AND THE MODEL
# Always redrawn and recompiled, because a planted fault patches its sources in a copy whose outputs may look newer.
# The kit's KLayout library writes fixed-name files in the temporary folder, so each build has its own.
# layout draws the element and its extraction source, the element without its metal nofill, and removes the
# netlist extracted from an earlier drawing. element then has signoff extract the netlist that both
# configurations simulate (layout/extraction.toml), which fails when it does not match the schematic.
# OpenVAF exits with 0 when it cannot link and leaves an older output in place, so the output goes first
# and its log is searched for errors.
build: element
	$(MAKE) ctrl

layout:
	@rm -f build/extraction/kazdel_delay.spice
	@scratch=$$(mktemp -d) || exit 1; \
	  KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout TMPDIR=$$scratch $(KLAYOUT) -zz -r layout/kazdel_delay.py; \
	  status=$$?; rm -rf $$scratch; exit $$status

element: layout
	$(SIGNOFF) extract layout/extraction.toml kazdel_delay --to build/extraction
	@mkdir -p build/osdi; rm -f build/osdi/kazdel_delay.osdi
	@$(OPENVAF) models/kazdel_delay.va -o build/osdi/kazdel_delay.osdi > build/osdi/openvaf.log 2>&1; status=$$?; \
	  cat build/osdi/openvaf.log; \
	  if [ $$status -ne 0 ] || grep -qi "error" build/osdi/openvaf.log || [ ! -s build/osdi/kazdel_delay.osdi ]; then \
	    echo "openvaf did not build build/osdi/kazdel_delay.osdi" >&2; exit 1; fi

# SERIAL CODE REGISTER, STOCK ORFS FLOW
# ORFS runs from its own folder and writes only under build/ctrl, with its log in build/ctrl/flow.log.
# Every run starts afresh, because ORFS goes by time stamps and a patched copy's outputs may look newer.
ctrl:
	rm -rf build/ctrl; mkdir -p build/ctrl
	@start=$$(date +%s); \
	  $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/ctrl finish > build/ctrl/flow.log 2>&1 \
	  || { tail -n 40 build/ctrl/flow.log; exit 1; }; \
	  echo "ctrl: flow took $$(( $$(date +%s) - start )) s"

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

# CROSSINGS, OUTSIDE CI
# The specification's ranges crossed (benches/crossings.toml), each bench once at each crossing, on a scratch
# copy of kazdel.toml in build/. Every run writes its own folder and log, so the summary fails on one that did not run.
CROSSING_BENCHES := codes impulse timing jitter
CROSSING_CORNERS := ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_bcs_low_hot ff_wcs_low_hot
crossings: build
	@rm -rf build/crossings; mkdir -p build/crossings
	cat signoff/kazdel.toml benches/crossings.toml > build/crossings/kazdel_crossings.toml
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do echo "$$bench $$corner"; done; done | \
	  xargs -P $(or $(JOBS),4) -L 1 sh -c '$(SIGNOFF) sim build/crossings/kazdel_crossings.toml $$0 --corner $$1 --samples 0 \
	    --out build/crossings/$$0-$$1 > build/crossings/$$0-$$1.log 2>&1; echo "== $$0 $$1, exit $$?"'
	@grep -h "^row " build/crossings/*.log | grep -v ", met" || echo "every row met at every crossing"
	$(PYTHON) -m kazdel.crossings build/crossings

# SKEW TABLE, OUTSIDE CI
# A corner whose run fails becomes a row of doc/skew.rst, which is written before the exit status reports it.
skew: build
	SIGNOFF=$(SIGNOFF) $(PYTHON) -m kazdel.skew

# SUPPLY AND TEMPERATURE SWEEP AT TT, OUTSIDE CI
# A point that misses a row still gives its delays, so the slopes are taken whatever the sweep's verdict.
sensitivity: build
	@mkdir -p build; for sweep in vdd=1.08,1.2,1.32 temp=-40,27,85; do \
	  $(SIGNOFF) sim signoff/kazdel.toml codes --corner tt --samples 0 --at $$sweep $(if $(JOBS),-j $(JOBS)) --out build/sensitivity/$${sweep%%=*} \
	    > build/sensitivity-$${sweep%%=*}.log 2>&1; echo "== $$sweep, sweep exit $$?"; done
	$(PYTHON) -m kazdel.sensitivity build/sensitivity/vdd build/sensitivity/temp

# RESISTANCE CROSS-CHECK, OUTSIDE CI
# The element's own bench on an rc extraction and on the capacitance-only one, at tt and ss_cold, and at
# ss_cold on Magic's high-resistance style. The rc configuration is written under build/, because every
# file in signoff/ is signed off, and the style comes from a Magic start-up file in a linked copy of the kit there.
rc: build
	$(PYTHON) -m kazdel.rc

# DATASHEET PLOTS, OUTSIDE CI
# They read the last whole signoff run and make mismatch from build/, and need matplotlib.
plots: build
	$(PYTHON) doc/plot_datasheet.py
	$(PYTHON) doc/plot_layout.py

# RESULT TABLES, OUTSIDE CI
# The datasheet's tables and the README's, from the last whole runs of both configurations in build/.
# The runs' recorded inputs and every tracked file that can move a figure are checked against COMMIT.
COMMIT ?= HEAD
tables:
	$(PYTHON) doc/datasheet_tables.py --commit $(COMMIT) --readme README.md

test: build unit signoff

unit:
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests && echo "unit: tests took $$(( $$(date +%s) - start )) s"

signoff:
	@set -e; for config in $(CONFIGS); do echo "== $$config"; start=$$(date +%s); $(SIGNOFF) run $$config; \
	  echo "== $$config took $$(( $$(date +%s) - start )) s"; done

clean:
	rm -rf build
