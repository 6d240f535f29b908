# lacoil build and checks

PYTHON ?= python3
SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include mk/seq.mk

.PHONY: all sim seqtb test pytest signoff crossings flow layout layout-plot model model-sweeps envelope plots clean

all: seq layout model

# Compile the Verilog-A model of tank, core and chip capacitance
MODEL_OSDI := build/model/lacoil.osdi
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/lacoil.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# Draw each cell with the klayout module of $(PYTHON_EXE), one script a cell in layout/
LAYOUT_CELLS := lacoil_core lacoil_dac lacoil_bias lacoil_clamp
layout: $(LAYOUT_CELLS:%=build/layout/%.gds) $(LAYOUT_CELLS:%=build/layout/%.spice)

build/layout/lacoil_%.gds: layout/%.py layout/draw.py
	@test -n "$(PYTHON_EXE)" || { echo "layout: PYTHON_EXE must name a Python that has the klayout module" >&2; exit 1; }
	$(PYTHON_EXE) $< $@

# Draw the DAC's exponent replicas with the core's unit cell function
build/layout/lacoil_dac.gds: layout/core.py

# Extract each drawn cell in Magic, capacitance only, with parallel fingers merged
build/layout/%.spice: build/layout/%.gds layout/extract.py circuits/%.spice
	$(PYTHON) layout/extract.py $< $@

# Render each drawn cell for the documentation
layout-plot: $(LAYOUT_CELLS:%=build/layout/%.gds)
	@test -n "$(PYTHON_EXE)" || { echo "layout-plot: PYTHON_EXE must name a Python that has the klayout module" >&2; exit 1; }
	for cell in $(LAYOUT_CELLS:lacoil_%=%); do $(PYTHON_EXE) layout/plot.py build/layout/lacoil_$$cell.gds doc/$${cell}_layout.png || exit 1; done

# Run one wake-up at the typical corner, Q 20, without mismatch samples
sim: seq layout
	signoff sim signoff/lacoil.toml wake --corner tt --at q=20 --samples 0

# Fit the model at three corners and sweep it over Q and code, outside CI
SWEEPS := build/model-sweeps/sweeps.json
model-sweeps: seq layout model
	$(PYTHON) benches/model_sweeps.py

$(SWEEPS):
	$(MAKE) --no-print-directory model-sweeps

# Write the sequencer bench's envelope parameters from the model's fits
envelope: $(SWEEPS)
	$(PYTHON) tb/envelope.py

# Draw the datasheet's plots in a venv under build/ that holds matplotlib, outside CI
# The wake-up and phase-noise runs are made here unless WAKE_DAT or PNOISE_LOG name earlier ones, with
# WAKE_RUN or PNOISE_RUN naming those runs for the captions.
PLOT_VENV := build/venv
WAKE_OUT := build/plots/wake_tt
PNOISE_OUT := build/plots/pnoise_tt
WAKE_DAT ?= $(WAKE_OUT)/spec/wake/tt_q_20.0/wake.dat
PNOISE_LOG ?= $(PNOISE_OUT)/spec/pnoise/tt_q_20/command.log
WAKE_RUN ?= $$(cat $(WAKE_OUT)/run.txt)
PNOISE_RUN ?= $$(cat $(PNOISE_OUT)/run.txt)

plots: $(SWEEPS) $(WAKE_DAT) $(PNOISE_LOG) $(PLOT_VENV)/bin/python3
	$(PLOT_VENV)/bin/python3 doc/plots.py --sweeps $(SWEEPS) --wake $(WAKE_DAT) --wake-run "$(WAKE_RUN)" \
		--pnoise $(PNOISE_LOG) --pnoise-run "$(PNOISE_RUN)"

$(PLOT_VENV)/bin/python3:
	$(PYTHON) -m venv --system-site-packages $(PLOT_VENV)
	$(PLOT_VENV)/bin/python3 -m pip install --quiet matplotlib

$(WAKE_OUT)/spec/wake/tt_q_20.0/wake.dat: | seq layout
	signoff sim signoff/lacoil.toml wake --corner tt --at q=20 --samples 0 --out $(WAKE_OUT)
	echo "the run \`signoff sim signoff/lacoil.toml wake --corner tt --at q=20 --samples 0\` at source commit $$(git rev-parse --short HEAD)" > $(WAKE_OUT)/run.txt

$(PNOISE_OUT)/spec/pnoise/tt_q_20/command.log: | layout
	signoff sim signoff/lacoil_core.toml pnoise --corner tt --out $(PNOISE_OUT)
	echo "the run \`signoff sim signoff/lacoil_core.toml pnoise --corner tt\` at source commit $$(git rev-parse --short HEAD)" > $(PNOISE_OUT)/run.txt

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
