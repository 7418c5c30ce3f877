# maktrip build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_BENCHES := $(wildcard benches/blocks/*.sp)
CROSSINGS := ss_cold_2v4,ff_hot_2v4,ss_lowrc_cold_3v6,ff_highrc_hot_2v4
CROSSING_BENCHES := powerup brownout startup loop function interrupt

.PHONY: all sim taps test check blocks crossings clean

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

# each block's shortest bench at the corner crossings, outside CI
crossings:
	signoff sim crossings/maktrip_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	  --samples 0 --out build/crossings -j 2

clean:
	rm -rf build
