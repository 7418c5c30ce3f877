# maktrip build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_BENCHES := $(wildcard benches/blocks/*.sp)

.PHONY: all sim taps test check blocks clean

# simulate the whole macro at the typical corner
all: sim

sim: taps
	signoff sim signoff/maktrip.toml function --corner tt

# regenerate the PTAT string taps
taps:
	$(PYTHON) cells/bandgap_core.py

test:
	$(PYTHON) -m pytest -q tests

# tests, then every sign-off configuration whole
check: taps test
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

# each block's own bench at the typical corner
blocks:
	@for deck in $(BLOCK_BENCHES); do scripts/blocksim $$deck || exit 1; done

clean:
	rm -rf build
