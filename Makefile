# nemsd make targets

PYTHON ?= python3
CONFIG := signoff/nemsd.toml
CORNER ?= tt_1v8_27
VIN ?= -0.7
FIN ?= 1k
AMP ?= -3
JOBS ?= 8

GMID_STAMP := build/gmid/.done
SIZES := build/size/sizes.spice
DWA_VVP := build/rtl/nemsd_dwa_cosim.vvp

.PHONY: all gmid size rtl mod settle loop1 loop2 offset test check model core pex datasheet clean

all: gmid size rtl

# gm/ID tables
gmid: $(GMID_STAMP)

$(GMID_STAMP): tools/gmid.py
	$(PYTHON) tools/gmid.py --out build/gmid
	touch $@

# Device sizes. CI rebuilds them beside the committed copy, which signoff compares.
size: $(SIZES)
ifneq ($(CI),true)
	cp $(SIZES) cells/sizes.spice
endif

$(SIZES): $(GMID_STAMP) tools/size.py $(wildcard sizing/*.csv)
	$(PYTHON) tools/size.py --tables build/gmid --targets sizing --out $@

# DWA logic for d_cosim
rtl: $(DWA_VVP)

$(DWA_VVP): $(wildcard rtl/*.sv)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/nemsd_dwa.sv rtl/nemsd_dwa_cosim.sv

# Whole modulator on transistors at one corner and DC input
mod: rtl
	signoff sim $(CONFIG) mod --corner $(CORNER) --at vin_fs=$(VIN) --out build/signoff/mod-$(CORNER)

settle loop1 loop2 offset:
	signoff sim $(CONFIG) $@ --corner $(CORNER) --out build/signoff/$@-$(CORNER)

test:
	$(PYTHON) -m pytest -q tests

check: all test
	signoff run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build
