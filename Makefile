# lacoil build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include mk/seq.mk

.PHONY: all sim test pytest signoff crossings clean

all: seq

# Run one wake-up at the typical corner, Q 20, without mismatch samples
sim: seq
	signoff sim signoff/lacoil.toml wake --corner tt --at q=20 --samples 0

test: pytest signoff

# Run each block's shortest bench at the crossings, outside CI
CROSSING_BENCHES := dac det sqloop sqstart trefloop trefstart start
crossings: seq
	@for bench in $(CROSSING_BENCHES); do echo "signoff sim crossings $$bench"; signoff sim crossings/lacoil_crossings.toml $$bench --samples 0 || exit 1; done

pytest:
	$(PYTHON) -m pytest -v tests

signoff: seq
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
