PYTHON ?= python3
SIGNOFF ?= signoff
BENCHES = ac noise power powerdown stability startup chain iip3

.PHONY: all rtl test typical signoff clean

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

clean:
	rm -rf build
