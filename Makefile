# maktrip build and checks

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_BENCHES := $(wildcard benches/blocks/*.sp)
CROSSINGS := ss_cold_2v4,ff_hot_2v4,ss_lowrc_cold_3v6,ff_highrc_hot_2v4
CROSSING_BENCHES := powerup brownout startup loop function interrupt
RECORDS ?= $(if $(DATASHEET_RECORDS),$(DATASHEET_RECORDS),build/model/records.json)
RUN ?=

.PHONY: all sim taps layout test check blocks crossings records datasheet clean

# simulate the whole macro at the typical corner
all: sim

sim: taps
	signoff sim signoff/maktrip.toml function --corner tt

# regenerate the PTAT string taps
taps:
	$(PYTHON) cells/bandgap_core.py

# draw the bandgap core and plot it
layout: build/layout/bandgap_core.gds doc/bandgap_core_layout.png

build/layout/bandgap_core.gds: layout/bandgap_core.tcl cells/bandgap_core.spice
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/bandgap_core.tcl < /dev/null > build/layout/bandgap_core.log 2>&1 || { tail -20 build/layout/bandgap_core.log; exit 1; }
	grep "^bandgap_core.tcl:\|^Error" build/layout/bandgap_core.log
	test -s $@

doc/bandgap_core_layout.png: build/layout/bandgap_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

test:
	$(PYTHON) -m pytest -q tests

# tests, then every sign-off configuration whole
check: taps layout test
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

# the model's long records from the model bench of the last sign-off run
records:
	$(PYTHON) -m model.records build/signoff/maktrip/spec/model/tt/parameters.json \
	  --run "$(if $(RUN),model bench of $(RUN),model bench of the sign-off run in build/signoff/maktrip), 10000 draws" \
	  --out build/model/records.json

# plots and tables of the datasheet from the last sign-off run and the model records
datasheet: records
	$(PYTHON) scripts/datasheet.py --records $(RECORDS) $(if $(RUN),--run "$(RUN)")

clean:
	rm -rf build
