# ============================================================================
# Makefile : build, simulate and sign off sram16x16
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt

GENERATED := cells/row_decoder.sp cells/hier/column.sp cells/hier/array.sp \
             benches/march_stimulus.inc benches/split_stimulus.inc benches/hold_stimulus.inc

.PHONY: all rtl generated generated-check test march split check pending clean

all: march

# ----------------------------------------------------------------------------
# Sequencer
# ----------------------------------------------------------------------------
rtl: build/rtl/sequencer.vvp

# -s keeps one top level: the Icarus shim of d_cosim binds the first it finds
build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ rtl/sequencer.sv rtl/sequencer_cosim.sv

# ----------------------------------------------------------------------------
# Generated netlists and stimulus
# ----------------------------------------------------------------------------
generated:
	$(PYTHON) cells/gen_row_decoder.py
	$(PYTHON) cells/hier/gen_hier.py
	$(PYTHON) benches/pattern.py

# every generated file must equal what its generator writes now
generated-check: generated
	git diff --exit-code -- $(GENERATED)

# ----------------------------------------------------------------------------
# Benches, one corner
# ----------------------------------------------------------------------------
march: rtl
	$(SIGNOFF) sim signoff/sram16x16.toml march --corner $(CORNER)

split: rtl
	$(SIGNOFF) sim signoff/sram16x16.toml split --corner $(CORNER)

# ----------------------------------------------------------------------------
# Whole check, as CI runs it
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

check: rtl generated-check test
	status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build
