# ============================================================================
# Makefile : build, simulate and sign off sram16x16
# ============================================================================

PYTHON    ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
SIGNOFF   ?= signoff
CONFIGS   := $(wildcard signoff/*.toml)
CONFIGS   := $(filter-out %.limits.toml,$(CONFIGS))
MACRO_CONFIG  := signoff/sram16x16.toml
BLOCK_CONFIGS := $(filter-out $(MACRO_CONFIG),$(CONFIGS))
CROSSINGS := $(filter-out crossings/corners.toml,$(wildcard crossings/*.toml))
CORNER    ?= tt

GENERATED := cells/row_decoder.sp cells/replica_column.sp cells/hier/column.sp cells/hier/array.sp \
             $(wildcard benches/*_stimulus.inc)

.PHONY: all rtl layout generated generated-check sequencer-cells sequencer-cells-check test march \
        split crossings check pending clean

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
# Drawn core, streamed to build/layout
# ----------------------------------------------------------------------------
layout:
	mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/draw_core.py build/layout

# ----------------------------------------------------------------------------
# Generated netlists and stimulus
# ----------------------------------------------------------------------------
generated:
	$(PYTHON) cells/gen_row_decoder.py
	$(PYTHON) cells/gen_replica_column.py
	$(PYTHON) cells/hier/gen_hier.py
	$(PYTHON) benches/pattern.py
	$(PYTHON) benches/cycles_stimulus.py

# every generated file must equal what its generator writes now
generated-check: generated
	git diff --exit-code -- $(GENERATED)

# ----------------------------------------------------------------------------
# Sequencer as kit cells, from the flow's routed netlist
# ----------------------------------------------------------------------------
SEQUENCER_FLOW    := build/flow
SEQUENCER_ROUTED  := $(SEQUENCER_FLOW)/results/sky130hd/sequencer/base/6_final.v
SEQUENCER_CELLS   := cells/hier/sequencer_cells.sp

sequencer-cells:
	$(PYTHON) flow/sequencer_netlist.py $(SEQUENCER_ROUTED) $(SEQUENCER_CELLS)

# The flow runs afresh each time, so that neither an old netlist nor a
# missing one can pass.
sequencer-cells-check:
	SIGNOFF_DIR=$(SEQUENCER_FLOW) $(PYTHON) flow/run.py
	$(PYTHON) flow/sequencer_netlist.py $(SEQUENCER_ROUTED) $(SEQUENCER_CELLS)
	git diff --exit-code -- $(SEQUENCER_CELLS)

# ----------------------------------------------------------------------------
# Benches, one corner
# ----------------------------------------------------------------------------
# Every target that simulates builds the sequencer, the drawn core and the
# generated netlists first, so each one works on a fresh clone.
SIMULATED := rtl layout generated

march: $(SIMULATED)
	$(SIGNOFF) sim signoff/sram16x16.toml march --corner $(CORNER)

split: $(SIMULATED)
	$(SIGNOFF) sim signoff/sram16x16.toml split --corner $(CORNER)

# ----------------------------------------------------------------------------
# Whole check, as CI runs it
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

# The drawn blocks' runs are short and take one core each, so they run
# beside the macro's run and their logs print once it is done. The macro
# runs seven benches at once: a march with the sequencer's cells holds about
# 2.45 GB, and eight of them beside the blocks come close to 23 GB.
check: rtl layout generated-check sequencer-cells-check test
	mkdir -p build/check
	status=0; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f build/check/$$name.status; \
	  ( $(SIGNOFF) run $$config -j 1 > build/check/$$name.log 2>&1; \
	    echo $$? > build/check/$$name.status ) & \
	done; \
	$(SIGNOFF) run $(MACRO_CONFIG) -j 7 || status=1; \
	wait; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo; echo "== $$config =="; cat build/check/$$name.log; \
	  [ "$$(cat build/check/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Crossings, outside CI: every block bench once at each crossing corner
# ----------------------------------------------------------------------------
crossings: $(SIMULATED)
	status=0; for config in $(CROSSINGS); do \
	  $(PYTHON) crossings/run.py $$config || status=1; \
	done; \
	$(PYTHON) crossings/report.py doc/crossings_record.md \
	  $(patsubst crossings/%.toml,build/crossings/%.txt,$(CROSSINGS)) || status=1; \
	exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Sequencer bench, reset test and flow
# ----------------------------------------------------------------------------
SEQUENCER_OUT ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),build/rtl)

.PHONY: sequencer sequencer-bench sequencer-reset flow

sequencer: sequencer-bench sequencer-reset

sequencer-bench:
	mkdir -p $(SEQUENCER_OUT)
	iverilog -g2012 -Wall -s sequencer_bench -o $(SEQUENCER_OUT)/sequencer_bench.vvp \
	  rtl/sequencer.sv benches/sequencer_reference.sv benches/sequencer_bench.sv
	vvp -n $(SEQUENCER_OUT)/sequencer_bench.vvp

sequencer-reset:
	mkdir -p $(SEQUENCER_OUT)
	iverilog -g2012 -Wall -s sequencer_reset -o $(SEQUENCER_OUT)/sequencer_reset.vvp \
	  rtl/sequencer.sv benches/sequencer_reset.sv
	vvp -n $(SEQUENCER_OUT)/sequencer_reset.vvp

flow:
	$(PYTHON) flow/run.py

# ----------------------------------------------------------------------------
# Bit-fail model, one corner at 1.40 V in the low range
# ----------------------------------------------------------------------------
.PHONY: model

model: $(SIMULATED)
	$(SIGNOFF) sim signoff/sram16x16.toml model --corner $(CORNER) --at vdd=1.40

# ----------------------------------------------------------------------------
# Timing and energy characterisation, outside CI
# ----------------------------------------------------------------------------
.PHONY: characterise

# Three whole-macro runs at once, about 2.2 GB each
characterise: $(SIMULATED)
	mkdir -p build/characterise
	rm -f build/characterise/runs.jsonl
	status=0; \
	$(PYTHON) characterise/run.py period setup energy || status=1; \
	$(PYTHON) characterise/report.py doc/characterisation_record.md build/characterise/runs.jsonl || status=1; \
	$(PYTHON) doc/plots/characterise_plots.py build/characterise/runs.jsonl || status=1; \
	exit $$status
