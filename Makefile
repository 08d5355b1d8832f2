PYTHON ?= python3
SIGNOFF ?= signoff
BENCHES = ac noise power powerdown stability startup chain iip3

.PHONY: all rtl test typical signoff layout crossings clean

all: rtl

rtl: build/rtl/ctrl.vvp

build/rtl/ctrl.vvp: rtl/ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

test: rtl
	$(PYTHON) -m pytest -q tests

# whole circuit at the typical corner, every bench, no mismatch
typical: rtl
	$(SIGNOFF) sim signoff/lnvga.toml $(BENCHES) --corner tt --samples 0

signoff: rtl
	$(SIGNOFF) run signoff/lnvga.toml

# corner crossings, once and outside CI; writes doc/crossings.rst
CROSSING_BENCHES = op ac noise stability startup
crossings: rtl
	rm -rf build/crossings
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner ff_low_hot,ff_high_cold,ss_bcs,ff_wcs --samples 0 --out build/crossings
	$(PYTHON) benches/crossings_table.py build/crossings/spec/values.csv > doc/crossings.rst.new
	mv doc/crossings.rst.new doc/crossings.rst

# drawn core: build/gds/lna_core.gds and build/gds/vva_core.gds
layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

clean:
	rm -rf build
