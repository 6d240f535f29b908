# lacoil build and checks

PYTHON ?= python3
SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include mk/seq.mk

.PHONY: all sim seqtb test pytest signoff crossings flow layout layout-plot model clean

all: seq layout model

# Compile the Verilog-A model of tank, core and chip capacitance
MODEL_OSDI := build/model/lacoil.osdi
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/lacoil.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# Draw the core cell with the klayout module of $(PYTHON_EXE)
CORE_GDS := build/layout/lacoil_core.gds
CORE_EXTRACTED := build/layout/lacoil_core.spice
layout: $(CORE_GDS) $(CORE_EXTRACTED)

$(CORE_GDS): layout/core.py
	@test -n "$(PYTHON_EXE)" || { echo "layout: PYTHON_EXE must name a Python that has the klayout module" >&2; exit 1; }
	$(PYTHON_EXE) layout/core.py $@

# Extract the drawn core in Magic, capacitance only, with parallel fingers merged
$(CORE_EXTRACTED): $(CORE_GDS) layout/extract.py circuits/lacoil_core.spice
	$(PYTHON) layout/extract.py $(CORE_GDS) $@

# Render the drawn core cell for the documentation
layout-plot: $(CORE_GDS)
	@test -n "$(PYTHON_EXE)" || { echo "layout-plot: PYTHON_EXE must name a Python that has the klayout module" >&2; exit 1; }
	$(PYTHON_EXE) layout/plot.py $(CORE_GDS) doc/core_layout.png

# Run one wake-up at the typical corner, Q 20, without mismatch samples
sim: seq layout
	signoff sim signoff/lacoil.toml wake --corner tt --at q=20 --samples 0

# Run the sequencer's Icarus testbench around the oscillator's envelope
seqtb:
	$(PYTHON) tb/run.py

test: pytest signoff

# Take the sequencer through the kit's OpenROAD flow in build/flow, outside signoff
flow:
	$(PYTHON) flow/run.py

# Run each block's shortest bench at the crossings, outside CI
CROSSING_BENCHES := dac det sqloop sqstart trefloop trefstart start
crossings: seq
	@for bench in $(CROSSING_BENCHES); do echo "signoff sim crossings $$bench"; signoff sim crossings/lacoil_crossings.toml $$bench --samples 0 || exit 1; done

pytest:
	$(PYTHON) -m pytest -v tests

# Run the configurations side by side, so that the core's short run fills the cores that the long decks leave
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))
.PHONY: $(SIGNOFF_RUNS)
signoff: seq layout
	@$(MAKE) --no-print-directory -j $(words $(SIGNOFF_RUNS)) $(SIGNOFF_RUNS)

# Prefix each line with the configuration's name, and keep signoff's exit status through the pipe
$(SIGNOFF_RUNS): signoff-%:
	@echo "signoff run signoff/$*.toml"
	@set -o pipefail; signoff run signoff/$*.toml 2>&1 | sed -u 's/^/$*: /'

clean:
	rm -rf build
