# ============================================================================
# Makefile  main job, tests and records of the LNA
# ============================================================================

VENV    := build/venv
BASE_PYTHON ?= python3
PYTHON  := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := sp noise varactor bias tran model
RESULTS := build/results

.PHONY: all setup test tables records clean gds rules extract layout-plot model

# ----------------------------------------------------------------------------
# Main job: every bench at the typical corner, table and plots
# ----------------------------------------------------------------------------

all: $(VENV)/.done model extract
	mkdir -p $(RESULTS)
	for bench in $(BENCHES); do \
	  signoff sim signoff/lna.toml $$bench --corner tt --samples 0 > $(RESULTS)/$$bench.txt || exit 1; \
	  cat $(RESULTS)/$$bench.txt; \
	done
	$(PYTHON) -m measure.results $(RESULTS) build/signoff doc/plots

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: $(VENV)/.done model extract rules
	$(PYTHON) -m pytest -q tests
	cat signoff/pending
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# datasheet tables from the last sign-off run
tables: $(VENV)/.done
	$(PYTHON) -m measure.corner_tables build/signoff/lna doc/corner_tables.rst

# ----------------------------------------------------------------------------
# Behavioural model, compiled by OpenVAF
# ----------------------------------------------------------------------------

OSDI := build/model/lna.osdi

model: $(OSDI)

$(OSDI): model/lna.va
	mkdir -p build/model
	openvaf $< -o $@

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------

KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS          := build/gds/lna_core.gds

gds: $(GDS)

$(GDS): layout/lna_core.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_TECH) LNA_GDS=$@ klayout -zz -r layout/lna_core.py

# the kit's latch-up and wide-metal spacing rules, measured on their own
rules: $(VENV)/.done $(GDS)
	$(PYTHON) layout/rules.py $(GDS)

# Magic's extraction, then the kit's MOS gate capacitance restored in it
EXTRACTED := build/extracted/lna_core.spice
SIMULATED := build/extracted/lna_core.sim.spice

extract: $(SIMULATED)

$(EXTRACTED): $(GDS) $(wildcard circuits/*.sp) signoff/lna_core.toml
	signoff extract signoff/lna_core.toml lna_core -D extracted=

$(SIMULATED): $(EXTRACTED) layout/extracted.py
	$(PYTHON) layout/extracted.py $< $@

layout-plot: $(VENV)/.done $(GDS)
	$(PYTHON) layout/plot.py $(GDS) doc/plots/layout.png

# ----------------------------------------------------------------------------
# One-off records, kept in the design review
# ----------------------------------------------------------------------------

records: $(VENV)/.done
	mkdir -p $(RESULTS)
	signoff sim signoff/lna.toml noise --corner tt --samples 0 --at load_noisy=1 | tee $(RESULTS)/noise_noisy_load.txt
	rm -rf build/records/rfmode0 && mkdir -p build/records/rfmode0
	cp -r circuits benches measure signoff build/records/rfmode0/
	sed -i 's/rfmode=1/rfmode=0/' build/records/rfmode0/circuits/lna_varactor.sp
	cd build/records/rfmode0 && signoff sim signoff/lna.toml varactor --corner tt --samples 0 | tee ../../results/varactor_rfmode0.txt

# transistors' two-tone IIP3 at tt, against the model's, outside CI
.PHONY: twotone-record
twotone-record: $(VENV)/.done model extract
	mkdir -p $(RESULTS)
	signoff sim records/twotone.toml twotone --corner tt --samples 0 --out build/signoff/twotone_tt > $(RESULTS)/twotone_tt.txt
	signoff sim signoff/lna.toml model --corner tt --samples 0 --out build/signoff/model_tt > $(RESULTS)/model_tt.txt
	cat $(RESULTS)/twotone_tt.txt $(RESULTS)/model_tt.txt

# short benches at the crossings of the corner ranges, outside CI
.PHONY: crossings
crossings: $(VENV)/.done
	$(PYTHON) -m measure.crossings records/crossings.toml build/crossings

clean:
	rm -rf build
