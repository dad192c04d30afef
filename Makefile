# JUJAR recording channel

VENV := $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= channel
CORNER ?= tt

.PHONY: channel sim test pytest signoff pending clean emi-resolution crossings recovery layout merged rules datasheet

# numpy, scipy and pytest from PyPI in a virtual environment of the build folder; its python3
# comes first on PATH, so signoff's post scripts (python3 -m jujar...) import them too.
$(VENV)/bin/python3: .ci/requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check -r .ci/requirements.txt
	touch $@

channel: $(VENV)/bin/python3 layout merged
	@mkdir -p build
	$(SIGNOFF) sim signoff/jujar.toml channel --corner tt > build/channel_tt.log 2>&1; status=$$?; cat build/channel_tt.log; exit $$status
	@grep -E "gain_db" build/channel_tt.log

sim: $(VENV)/bin/python3 layout merged
	$(SIGNOFF) sim signoff/jujar.toml $(BENCH) --corner $(CORNER)

test: pytest rules signoff pending

pytest: $(VENV)/bin/python3
	$(PYTHON) -m pytest -q tests

# Each configuration runs whole; the verdict is the last line of its log. PASS and OPEN (every
# failure listed in signoff/pending) let CI go on; FAIL, ERROR or no verdict stop it.
signoff: $(VENV)/bin/python3 layout merged
	@mkdir -p build
	@set -e; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config > build/signoff_$$name.log 2>&1 || true; \
	  cat build/signoff_$$name.log; \
	  last=$$(tail -n 1 build/signoff_$$name.log); \
	  case "$$last" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "CI: $$config ended with: $$last"; exit 1 ;; \
	  esac; \
	done

# Resolution of the EMI shifts, outside CI: each EMI bench at tt as in CI and again with tmax halved and
# reltol 1e-5 (emi_fine=1); every signed shift must move by under 5 % or 2 uV. Results are
# recorded in doc/design_review.rst. About 12 minutes.
RES := build/resolution
emi-resolution: $(VENV)/bin/python3 layout merged
	@rm -rf $(RES); mkdir -p $(RES)
	@set -e; status=0; for pair in emi_supply:supply emi_input:input emi_input_high:input; do \
	  bench=$${pair%%:*}; case=$${pair##*:}; \
	  $(SIGNOFF) sim signoff/jujar.toml $$bench --corner tt --samples 0 -j 1 --out $(RES)/base_$$bench > $(RES)/base_$$bench.log 2>&1; \
	  $(SIGNOFF) sim signoff/jujar.toml $$bench --corner tt --samples 0 -j 1 --at emi_fine=1 --out $(RES)/fine_$$bench > $(RES)/fine_$$bench.log 2>&1; \
	  $(PYTHON) -m jujar.emi $$case $(RES)/base_$$bench/spec/$$bench/tt > $(RES)/$$bench.base.txt; \
	  $(PYTHON) -m jujar.emi $$case $$(ls -d $(RES)/fine_$$bench/spec/$$bench/tt_emi_fine_*) > $(RES)/$$bench.fine.txt; \
	  echo "== $$bench at tt, base -> fine"; \
	  $(PYTHON) -m jujar.resolution $(RES)/$$bench.base.txt $(RES)/$$bench.fine.txt || status=1; \
	done; exit $$status

# Outside CI: startup, follower, buffer, pr and ac once at each corner of crossings/crossings.toml
# (process, supply, temperature and passives crossed), two runs at a time. Prints one table and
# exits non-zero after the last crossing if any run failed or any row was missed.
crossings: $(VENV)/bin/python3 layout merged
	@sh crossings/run.sh

# Outside CI: the whole channel's recovery from power-up and from +300 and -300 mV on each lead
# (records/records.toml), at ss_cold and tt, two records at a time. Prints one table of settle
# times into build/records/recovery.txt and exits non-zero after the last record if any run
# failed or any figure was not measured.
recovery: $(VENV)/bin/python3 layout merged
	@sh records/run.sh

# Drawn blocks: each script places the kit's PCells, so KLayout needs the kit's macros.
DRAWN := jujar_ref jujar_ota
GDS := $(DRAWN:%=build/gds/%.gds)
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout: $(GDS)

build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	@echo "== layout $*"
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r $<
	@test -s $@

# The OTA's extracted netlist with its fingers as whole devices (jujar.fingers): the kit model's
# gate current, evaluated finger by finger on the TOhm summing nodes, keeps ngspice's op from
# converging. The benches simulate this netlist (the `extracted` key of the configurations).
MERGED := build/merged/jujar_ota.spice
merged: $(MERGED)

build/merged/%.spice: build/gds/%.gds cells/%.spice jujar/fingers.py
	@mkdir -p build/merged
	@echo "== extract $*"
	$(SIGNOFF) extract -D merged= signoff/ota.toml $*
	$(PYTHON) -m jujar.fingers build/extracted/$*.spice $@

rules: $(VENV)/bin/python3 layout
	$(PYTHON) layout/rules.py $(GDS)

# Datasheet: each bench whose curves the plots need, at three corners with no mismatch samples,
# then the plots (jujar.plots) and the MIM areas. A missed row lets the curves be drawn; a run
# that leaves no curve stops the plots, and so does a missing model sweep. About 10 minutes with
# the EMI benches on two cores, and the model bench's time.
DS := build/datasheet
DS_CORNERS := tt,ss_cold,ff_hot
DS_BENCHES ?= ac noise startup emi_supply emi_input model
datasheet: $(VENV)/bin/python3 layout merged
	@mkdir -p $(DS)
	@set -e; for bench in $(DS_BENCHES); do \
	  echo "== $$bench at $(DS_CORNERS)"; \
	  status=0; \
	  $(SIGNOFF) sim signoff/jujar.toml $$bench --corner $(DS_CORNERS) --samples 0 -j 2 --out $(DS)/$$bench > $(DS)/$$bench.log 2>&1 || status=$$?; \
	  grep -E "^row |^$$bench " $(DS)/$$bench.log || true; \
	  case $$status in \
	    0) ;; \
	    1) echo "   signoff sim exited 1: a row missed or a run failed ($(DS)/$$bench.log)" ;; \
	    *) tail -n 3 $(DS)/$$bench.log; echo "datasheet: signoff sim $$bench exited $$status"; exit 1 ;; \
	  esac; \
	done
	$(PYTHON) -m jujar.plots $(DS) build/records doc/img
	$(PYTHON) -m jujar.datasheet mim cells/jujar_caps.spice cells/jujar_ota.spice build/gds/jujar_ota.gds build/gds/jujar_ref.gds

pending:
	@echo "== signoff/pending: rows not met and parts not built"
	@cat signoff/pending

clean:
	rm -rf build

