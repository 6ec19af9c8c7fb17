# crest-stack build and checks

PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all logic gmid dac test signoff typical clean mismatch logic-bench flow

all: logic

logic: build/logic/trim_ctrl.spice

build/logic/trim_ctrl.spice: rtl/trim_ctrl.sv synth/trim_ctrl.ys crest/logic_netlist.py
	yosys -q synth/trim_ctrl.ys
	$(PYTHON) -m crest.logic_netlist build/logic/trim_ctrl.v $@

# trim decoder testbench and reset test, RTL in Icarus
logic-bench:
	$(PYTHON) -m crest.logic_bench

# trim decoder through OpenROAD-flow-scripts, slow and fast with a 5% derate, one to two minutes
flow:
	$(PYTHON) -m crest.flow

gmid:
	$(PYTHON) -m crest.gmid --out build/gmid

test: logic
	$(PYTHON) -m pytest -q

typical: logic
	signoff sim signoff/crest.toml function --corner tt

signoff: logic layout
	for config in crest crest_schematic crest_core crest_stage2 crest_bias crest_midrail; do \
	    signoff run signoff/$$config.toml || exit 1; \
	done

# mismatch record, outside CI: 200 untrimmed and 60 trimmed samples at tt
mismatch: logic
	$(PYTHON) -m crest.mismatch --untrimmed 200 --trim 60

clean:
	rm -rf build spec

dac:
	$(PYTHON) -m crest.dac_netlist cells/crest_trimdac.spice
include mk/blocks.mk
include mk/plots.mk
include mk/layout.mk
include mk/margins.mk
include mk/crossings.mk
include mk/breakdown.mk
include mk/model.mk
