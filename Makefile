# ============================================================================
# Makefile  main job, tests and records of the LNA
# ============================================================================

VENV    := build/venv
BASE_PYTHON ?= python3
PYTHON  := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := sp noise varactor bias tran modes compression compression_low_gain model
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

# The kit's PCell library writes its preprocessed modules into the temporary
# folder under fixed names, so two drawings at once (the faults' builds) race
# for them. Each tree draws with a temporary folder of its own.
$(GDS): layout/lna_core.py
	mkdir -p build/gds build/tmp
	TMPDIR=$(abspath build/tmp) KLAYOUT_PATH=$(KLAYOUT_TECH) LNA_GDS=$@ klayout -zz -r layout/lna_core.py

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

# ----------------------------------------------------------------------------
# Records kept in doc/records, each with the commit it was run at
# ----------------------------------------------------------------------------

RECORDS := doc/records
COMMIT   = $(shell git describe --always --dirty)
CROSSINGS := xff_wcs_hot,xff_wcs_cold,xss_bcs_cold,xss_bcs_hot,xff_bcs_low,xss_wcs_high

# a copy of the tree with the built core beside it, for a record that edits a file
define record_copy
rm -rf build/records/$(1) && mkdir -p build/records/$(1)/build
cp -r circuits benches measure signoff records build/records/$(1)/
cp -r build/extracted build/gds build/model build/records/$(1)/build/
endef

define newline


endef

.PHONY: crossings merge-record ground-record coil-record coil-ac-record reference-record modes-record bias-record

# short benches at the crossings of the corner ranges, signoff's own row lines
crossings: $(VENV)/.done model extract
	mkdir -p $(RECORDS)
	{ echo "# generated by make crossings at commit $(COMMIT)"; \
	  signoff sim records/crossings.toml sp noise varactor bias tran --corner $(CROSSINGS) \
	    --samples 0 -j 6 --out build/signoff/crossings | grep '^row '; } > $(RECORDS)/crossings.txt
	cat $(RECORDS)/crossings.txt

# sp, noise and tran at tt with the MOS capacitor fingers merged and apart
merge-record: $(VENV)/.done model extract
	$(PYTHON) layout/extracted.py --unmerged $(EXTRACTED) build/extracted/lna_core.unmerged.spice
	mkdir -p $(RECORDS)
	{ echo "# generated by make merge-record at commit $(COMMIT)"; \
	  for netlist in sim unmerged; do \
	    for bench in sp noise tran; do \
	      out=build/signoff/merge_$$netlist; start=$$(date +%s); \
	      signoff sim signoff/lna.toml $$bench --corner tt --samples 0 -j 1 \
	        -D extracted=build/extracted/lna_core.$$netlist.spice --out $$out > /dev/null; \
	      echo "## $$bench, build/extracted/lna_core.$$netlist.spice, $$(( $$(date +%s) - start )) s"; \
	      cat $$out/spec/$$bench/tt/run.log $$out/spec/$$bench/tt/post.log 2>/dev/null \
	        | grep -E '^[a-z0-9_]+ = ' | sort -u; \
	    done; \
	  done; } > $(RECORDS)/merged_fingers.txt
	cat $(RECORDS)/merged_fingers.txt

# The chip's ground through its down-bonds in the sp bench: Le on the common
# vss with 0.1 nH, then Le on its own pin with 0.3 nH
GROUNDED = sed -i -e 's/^Xsup  supply vdd  bench_supply/&\nXgnd  chipgnd 0  bench_ground/' \
                  -e 's/^Xdut  rfin rfout band low_gain enable iref vdd 0 0  lna/Xdut  rfin rfout band low_gain enable iref vdd chipgnd 0  lna/'

ground-record: $(VENV)/.done model extract
	$(call record_copy,ground_common)
	$(GROUNDED) build/records/ground_common/benches/sp.sp
	sed -i 's/^Xle    emit  vsse /Xle    emit  vss  /' build/records/ground_common/circuits/lna.sp
	sed -i 's/^Lbond  vss   bond    0.3n/Lbond  vss   bond    0.1n/' build/records/ground_common/benches/fixture.sp
	$(call record_copy,ground_own)
	$(GROUNDED) build/records/ground_own/benches/sp.sp
	mkdir -p $(RECORDS)
	{ echo "# generated by make ground-record at commit $(COMMIT)"; \
	  for copy in ground_common ground_own; do \
	    echo "## $$copy"; \
	    (cd build/records/$$copy && signoff sim signoff/lna.toml sp --corner tt,ss_hot,ff_cold,ff_hot \
	      --samples 0 -j 4 --out ../../signoff/$$copy | grep '^row '); \
	  done; } > $(RECORDS)/ground_path.txt
	cat $(RECORDS)/ground_path.txt

# Q1's current against Le's DC resistance, bias bench at tt
LE_RDC := 1e-6 0.05 0.3 0.6 1.2

coil-record: $(VENV)/.done model extract
	$(foreach rdc,$(LE_RDC),$(call record_copy,le_$(rdc))$(newline))
	mkdir -p $(RECORDS)
	{ echo "# generated by make coil-record at commit $(COMMIT)"; \
	  echo "# Le's DC resistance (ohm), then Q1's and Q4's currents (mA) from the bias bench at tt"; \
	  for rdc in $(LE_RDC); do \
	    sed -i "s/^Xle    emit  vsse  lna_coil l=0.35n rdc=0.05 /Xle    emit  vsse  lna_coil l=0.35n rdc=$$rdc /" \
	      build/records/le_$$rdc/circuits/lna.sp; \
	    grep -q "rdc=$$rdc " build/records/le_$$rdc/circuits/lna.sp || exit 1; \
	    (cd build/records/le_$$rdc && signoff sim signoff/lna.toml bias --corner tt --samples 0 -j 1 \
	      --out ../../signoff/le_$$rdc > /dev/null); \
	    printf "%s %s %s\n" $$rdc \
	      $$(grep -E '^q1_ma = ' build/signoff/le_$$rdc/spec/bias/tt/run.log | cut -d' ' -f3) \
	      $$(grep -E '^q4_ma = ' build/signoff/le_$$rdc/spec/bias/tt/run.log | cut -d' ' -f3); \
	  done; } > $(RECORDS)/coil_dc_resistance.txt
	cat $(RECORDS)/coil_dc_resistance.txt

# inductance, resistance and Q of the three coil models from 0.1 to 20 GHz
coil-ac-record:
	mkdir -p build/records/coil_ac $(RECORDS)
	cd build/records/coil_ac && sed 's#\.\./circuits/#$(CURDIR)/circuits/#' $(CURDIR)/benches/coil.sp > coil.sp \
	  && ngspice -b coil.sp > coil.log 2>&1 && test -s coil.txt
	{ echo "# generated by make coil-ac-record at commit $(COMMIT)"; \
	  echo "# frequency (Hz), then L (nH), R (ohm) and Q of Le, Lb and Ld"; \
	  awk 'NR > 1 { printf "%.4g  %.4f %.4f %.2f  %.4f %.4f %.2f  %.4f %.4f %.2f\n", \
	    $$1, $$2, $$4, $$5, $$6, $$8, $$9, $$10, $$12, $$13 }' build/records/coil_ac/coil.txt; } > $(RECORDS)/coil_ac.txt
	cat $(RECORDS)/coil_ac.txt

# supply power at tt with the reference's area at -3 sigma of its own spread,
# emulated by the reference current over 0.894 (eight instances of 10%)
reference-record: $(VENV)/.done model extract
	mkdir -p $(RECORDS)
	{ echo "# generated by make reference-record at commit $(COMMIT)"; \
	  signoff sim signoff/lna.toml tran --corner tt --samples 0 -j 2 --at iref_scale=1,1.119 \
	    --out build/signoff/reference | grep -E '^(tran|row power)'; } > $(RECORDS)/reference_area.txt
	cat $(RECORDS)/reference_area.txt

# tone gain 1 us after enable rises (tt, ss_cold) and across the gain step (tt)
modes-record: $(VENV)/.done model extract
	mkdir -p $(RECORDS)
	signoff sim records/modes_tone.toml modes_tone --corner tt,ss_cold --samples 0 -j 2 \
	  --out build/signoff/modes_tone > /dev/null
	{ echo "# generated by make modes-record at commit $(COMMIT)"; \
	  for corner in tt ss_cold; do \
	    echo "## $$corner"; \
	    grep -E '^[a-z0-9_]+ = [^ ]' build/signoff/modes_tone/spec/modes_tone/$$corner/run.log || exit 1; \
	  done; } > $(RECORDS)/modes_tone.txt
	cat $(RECORDS)/modes_tone.txt

# Q1's and Q4's currents at both ends of the supply, at tt and ff_hot
bias-record: $(VENV)/.done model extract
	mkdir -p $(RECORDS)
	signoff sim signoff/lna.toml bias --corner tt,ff_hot --samples 0 -j 2 --at vdd=1.9,2.1 \
	  --out build/signoff/bias_supply > /dev/null
	{ echo "# generated by make bias-record at commit $(COMMIT)"; \
	  echo "# corner and supply, then Q1's and Q4's currents (mA) from the bias bench"; \
	  for run in tt_vdd_1.9 tt_vdd_2.1 ff_hot_vdd_1.9 ff_hot_vdd_2.1; do \
	    printf "%s %s %s\n" $$run \
	      $$(grep -E '^q1_ma = ' build/signoff/bias_supply/spec/bias/$$run/run.log | cut -d' ' -f3) \
	      $$(grep -E '^q4_ma = ' build/signoff/bias_supply/spec/bias/$$run/run.log | cut -d' ' -f3) || exit 1; \
	  done; } > $(RECORDS)/bias_supply.txt
	cat $(RECORDS)/bias_supply.txt

clean:
	rm -rf build
