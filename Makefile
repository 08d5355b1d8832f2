PYTHON ?= python3
SIGNOFF ?= signoff
BENCHES = ac noise power powerdown stability startup chain iip3 detector model

.PHONY: all rtl test logic flow typical signoff layout extract starts crossings model-records datasheet clean

all: rtl

rtl: build/rtl/ctrl.vvp

build/rtl/ctrl.vvp: rtl/ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

test: rtl
	$(PYTHON) -m pytest -q tests

# controller bench and reset test in Icarus
logic: rtl
	SIGNOFF_DIR=build/logic $(PYTHON) benches/logic.py

# controller through the stock OpenROAD flow, into build/flow
flow:
	bash flow/run.sh

# model records at every corner, once and outside CI; writes doc/model_records.rst
MODEL_RUN = $(SIGNOFF) sim signoff/lnvga.toml model --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2 --out build/model
model-records: extract
	rm -rf build/model
	-$(MODEL_RUN) > build/model.log 2>&1
	$(PYTHON) -m model.records build/model/spec/model doc/model_records.rst --command "$(MODEL_RUN)"

# datasheet table and plots from the last whole sign-off run
datasheet:
	$(PYTHON) benches/spec_table.py build/signoff/lnvga/spec > doc/datasheet_table.rst.new
	mv doc/datasheet_table.rst.new doc/datasheet_table.rst
	$(PYTHON) benches/plots.py build/signoff/lnvga/spec --out doc

# whole circuit at the typical corner, every bench, no mismatch
typical: rtl extract
	$(SIGNOFF) sim signoff/lnvga.toml $(BENCHES) --corner tt --samples 0

signoff: rtl extract
	$(SIGNOFF) run signoff/lnvga.toml

# corner crossings, once and outside CI; writes doc/crossings.rst
# The table is written even when the run fails or a row has no value at a
# crossing, so that it shows what is missing, and the target then fails.
CROSSING_BENCHES = op ac noise stability startup
CROSSINGS_CONFIG = benches/crossings.toml
CROSSINGS_OUT = build/crossings
CROSSINGS_DOC = doc/crossings.rst
crossings: rtl
	rm -rf $(CROSSINGS_OUT)
	status=0; \
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(CROSSING_BENCHES) --corner ff_low_hot,ff_high_cold,ss_bcs,ff_wcs --samples 0 --out $(CROSSINGS_OUT) || status=1; \
	$(PYTHON) benches/crossings_table.py $(CROSSINGS_OUT)/spec/values.csv $(CROSSINGS_CONFIG) $(CROSSING_BENCHES) > $(CROSSINGS_DOC).new || status=1; \
	if [ -s $(CROSSINGS_DOC).new ]; then mv $(CROSSINGS_DOC).new $(CROSSINGS_DOC); else rm -f $(CROSSINGS_DOC).new; fi; \
	exit $$status

# drawn core: build/gds/lna_core.gds and build/gds/vva_core.gds
# The kit's PCell library writes its preprocessed modules under a fixed name in
# the temporary folder, so two layouts built at once (fault builds) need one each.
layout:
	mkdir -p build/gds build/tmp
	TMPDIR=$(abspath build/tmp) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

# extracted core: Magic's netlist (C only) with the gate fingers merged, for the whole-circuit benches
CORE = lna_core vva_core
extract: layout
	$(SIGNOFF) extract layout/extract.toml $(CORE) --to build/magic
	mkdir -p build/extracted
	for cell in $(CORE); do $(PYTHON) layout/merge_fingers.py build/magic/$$cell.spice > build/extracted/$$cell.spice || exit 1; done

# the ac bench's nodeset list, from the extracted core; rerun after the layout changes
starts: extract
	$(PYTHON) benches/start_nets.py

clean:
	rm -rf build
