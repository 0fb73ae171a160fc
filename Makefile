# Armwake

PYTHON ?= python3
CONFIG := signoff/armwake.toml
SIM := signoff sim $(CONFIG)
CORNERS := tt,ss_cold,ff_hot

.PHONY: build test check signoff burst plots tables cases light \
	first-stage final-stage ctle-boost dac-restart comparator-offset zsel-sweep cal-mismatch

build: build/rtl/offset_search.vvp

build/rtl/offset_search.vvp: rtl/offset_search.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

test: build
	$(PYTHON) -m pytest -q tests

check: test signoff

signoff: build
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

burst: build
	$(SIM) burst --corner tt

# burst figure for the docs, from the last burst run at tt
plots:
	$(PYTHON) scripts/plot_burst.py build/signoff/armwake.sim.burst/spec/burst/tt doc/burst_tt.png \
		--title "burst bench, tt, schematic"

# generated inputs, committed
tables:
	$(PYTHON) scripts/gmid.py --out tables

cases:
	$(PYTHON) tests/cases/generate.py

light:
	$(PYTHON) scripts/light_source.py

# block benches
first-stage:
	$(SIM) first_stage_ac --corner $(CORNERS)

final-stage:
	$(SIM) final_stage_ac --corner $(CORNERS)

ctle-boost:
	$(SIM) ctle_boost --corner $(CORNERS)

dac-restart:
	$(SIM) dac_restart --corner $(CORNERS) --at code=0,32,63

comparator-offset:
	$(SIM) comparator_offset --corner $(CORNERS)
	$(SIM) comparator_offset --corner tt --samples 8

# long sweeps
zsel-sweep:
	$(SIM) ac --corner ss_cold,tt --at zsel0=0,1 --at zsel1=0,1

cal-mismatch: build
	$(SIM) cal --corner $(CORNERS) --samples 8
