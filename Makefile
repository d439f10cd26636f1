# nemsd make targets

VENV := build/venv
PYTHON := $(VENV)/bin/python
SYSTEM_PYTHON ?= python3
CONFIG := signoff/nemsd.toml
CORNER ?= tt_1v8_27
VIN ?= -0.7
RESET ?= 0.25
FIN ?= 1k
AMP ?= -3
JOBS ?= $(shell nproc)

VENV_STAMP := $(VENV)/.done
GMID_STAMP := build/gmid/.done
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIZES := build/size/sizes.spice
DWA_VVP := build/rtl/nemsd_dwa_cosim.vvp

-include layout/layout.mk

.PHONY: all venv gmid size rtl dwa flow mod settle loop1 loop2 offset clkgen cmp_hold test check model core pex datasheet clean

all: gmid size rtl

# Python environment from requirements.txt
venv: $(VENV_STAMP)

$(VENV_STAMP): requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

# gm/ID tables
gmid: $(GMID_STAMP)

$(GMID_STAMP): tools/gmid.py $(VENV_STAMP)
	$(PYTHON) tools/gmid.py --out build/gmid
	touch $@

# Device sizes. CI rebuilds them beside the committed copy, which signoff compares.
size: $(SIZES)
ifneq ($(CI),true)
	cp $(SIZES) cells/sizes.spice
endif

$(SIZES): $(GMID_STAMP) $(VENV_STAMP) tools/size.py $(wildcard sizing/*.csv)
	$(PYTHON) tools/size.py --tables build/gmid --targets sizing --out $@

# DWA logic for d_cosim
rtl: $(DWA_VVP)

$(DWA_VVP): $(wildcard rtl/*.sv)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/nemsd_dwa.sv rtl/nemsd_dwa_cosim.sv

# DWA logic bench and flow, each a command bench with no corners
dwa: venv
	signoff sim $(CONFIG) dwa_sim --corner tt_1v8_27 --out build/signoff/dwa_sim

flow: venv
	signoff sim $(CONFIG) dwa_flow --corner tt_1v8_27 --out build/signoff/dwa_flow

# Whole modulator on transistors at one corner and DC input
mod: venv rtl core
	signoff sim $(CONFIG) mod --samples 0 -j 1 --corner $(CORNER) --at vin_fs=$(VIN) --at reset_cycles=$(RESET) --out build/signoff/mod-$(CORNER)

settle loop1 loop2 offset clkgen cmp_hold: venv rtl core
	signoff sim $(CONFIG) $@ -j 2 --corner $(CORNER) --out build/signoff/$@-$(CORNER)

# Behavioural model with its parameters measured at one corner
model: venv rtl core
	signoff sim $(CONFIG) model --samples 0 -j 1 --corner $(CORNER) --at fin_hz=$(FIN) --at amp_dbfs=$(AMP) --out build/signoff/model-$(CORNER)

test: venv rtl
	$(PYTHON) -m pytest -q tests

# Datasheet from the last make check
datasheet: venv
	$(PYTHON) tools/datasheet.py

# Sign off every configuration; a failed one fails the target after the rest have run
# The smaller configurations run beside the modulator's, and their logs follow its own.
check: all core test
	mkdir -p build/signoff
	git describe --always --dirty > build/signoff/commit.txt 2>/dev/null || echo "outside git" > build/signoff/commit.txt
	status=0; for config in $(filter-out signoff/nemsd.toml,$(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  (signoff run $$config -j $(JOBS) > build/signoff/$$name.log 2>&1; echo $$? > build/signoff/$$name.status) & \
	done; \
	signoff run signoff/nemsd.toml -j $(JOBS) || status=1; \
	wait; \
	for config in $(filter-out signoff/nemsd.toml,$(CONFIGS)); do \
	  name=$$(basename $$config .toml); cat build/signoff/$$name.log; \
	  [ "$$(cat build/signoff/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

clean:
	rm -rf build
