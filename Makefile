# lacoil build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include mk/seq.mk

.PHONY: all sim test pytest signoff clean

all: seq

# Run one wake-up at the typical corner, Q 20, without mismatch samples
sim: seq
	signoff sim signoff/lacoil.toml wake --corner tt --at q=20 --samples 0

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff: seq
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
