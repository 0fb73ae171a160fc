# Armwake

PYTHON ?= python3
CONFIG := signoff/armwake.toml
SIM := signoff sim $(CONFIG)
CORNERS := tt,ss_cold,ff_hot

.PHONY: build layout layout-plot test check signoff burst plots datasheet-plots model-records tables cases light crossings input-range \
	first-stage final-stage ctle-boost dac-restart outp-dac comparator-offset peaking-sweep cal-mismatch mode-mismatch tcoil-study photocurrent

build: build/rtl/offset_search.vvp build/model/armwake.osdi build/logic/search_logic_cells.spice layout

# drawn signal path and gain legs
SIGNAL_PATH_CELLS := first_stage ctle final_stage signal_path
LAYOUT_CELLS := $(SIGNAL_PATH_CELLS) gain_legs
layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

# The scripts take every size from the cell netlists.
$(SIGNAL_PATH_CELLS:%=build/gds/%.gds) &: layout/signal_path.py cells/first_stage.spice cells/ctle.spice cells/final_stage.spice
	$(PYTHON) layout/signal_path.py --out build/gds

build/gds/gain_legs.gds: layout/gain_legs.py layout/signal_path.py cells/gain_legs.spice
	$(PYTHON) layout/gain_legs.py --out build/gds

layout-plot: layout
	$(PYTHON) layout/signal_path.py --out build/gds --png doc/signal_path_layout.png
	$(PYTHON) layout/gain_legs.py --out build/gds --png doc/gain_legs_layout.png

build/rtl/offset_search.vvp: rtl/offset_search.sv rtl/clock_gate.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s offset_search -o $@ $^

# search logic in kit cells, for the power bench
build/logic/search_logic_cells.spice: rtl/offset_search.sv flow/clock_gate.sv flow/config.mk flow/constraint.sdc \
		flow/run.sh scripts/logic_netlist.py
	flow/run.sh build/logic synth
	$(PYTHON) scripts/logic_netlist.py build/logic/results/sky130hd/offset_search/base/1_2_yosys.v --out $@

build/model/armwake.osdi: model/armwake.va
	@mkdir -p $(dir $@)
	openvaf -o $@ $<

test: build
	$(PYTHON) -m pytest -q tests

check: test signoff

# Every configuration runs even when one fails, and any failure fails the target.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: build
	status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

burst: build
	$(SIM) burst --corner tt

# burst figure for the docs, from the last burst run at tt
plots:
	$(PYTHON) scripts/plot_burst.py build/signoff/armwake.sim.burst/spec/burst/tt doc/burst_tt.png \
		--title "burst bench, tt, signal path extracted"

# datasheet curves, from the ac, noise and eye benches at the three corners
datasheet-plots: layout
	$(SIM) ac noise eye --corner $(CORNERS) -j 2 --out build/signoff/datasheet
	$(PYTHON) scripts/plot_datasheet.py build/signoff/datasheet/spec doc

# PRBS15 bursts through the model and the sensitivity estimate, at the three corners
model-records: build
	$(PYTHON) scripts/model_records.py

# generated inputs, committed
tables:
	$(PYTHON) scripts/gmid.py --out tables

cases:
	$(PYTHON) tests/cases/generate.py

light:
	$(PYTHON) scripts/light_source.py

# block benches
first-stage: layout
	$(SIM) first_stage_ac --corner $(CORNERS)

final-stage: layout
	$(SIM) final_stage_ac --corner $(CORNERS)

ctle-boost: layout
	$(SIM) ctle_boost --corner $(CORNERS)

dac-restart: layout
	$(SIM) dac_restart --corner $(CORNERS) --at code=0,32,63

outp-dac: layout
	$(SIM) outp_dac --corner $(CORNERS)
	$(SIM) outp_dac --corner tt --samples 8

comparator-offset: layout
	$(SIM) comparator_offset --corner $(CORNERS)
	$(SIM) comparator_offset --corner tt --samples 8

# long sweeps
CROSSINGS := ss_cold_lowrc,ss_hot,ff_hot_low,ff_hot_highrc,sf,fs

crossings: layout
	signoff sim sweeps/crossings.toml first_stage_ac final_stage_ac ctle_boost comparator_offset ac \
		--corner $(CROSSINGS) -j 2
	signoff sim sweeps/crossings.toml dac_restart --corner $(CROSSINGS) --at code=0,32,63 -j 2 \
		--out build/signoff/crossings.dac

# transimpedance with a DC photocurrent at IN: the eye signal's mean and the high mode's top at the three
# corners, and the eye signal's mean at every crossing of supply and temperature
SUPPLY_TEMPERATURE := $(shell sed -n 's/^name = "\(.*rc\)"$$/\1/p' sweeps/supply_temperature.toml | paste -sd, -)

photocurrent: layout
	$(SIM) ac --corner $(CORNERS) --at gain=0 --at iph=0,30u,55u -j 3 --out build/signoff/photocurrent
	signoff sim sweeps/supply_temperature.toml ac --corner $(SUPPLY_TEMPERATURE) --at iph=0,30u -j 4 \
		--out build/signoff/photocurrent.crossings

# the kit's inductor between the pad and IN, against the plain input, at tt
tcoil-study: layout
	signoff sim sweeps/tcoil.toml tcoil --corner tt

# every peaking setting at ss_cold and tt, the transimpedance at every setting and setting changes at the
# three corners; VIEW=--schematic simulates the cell netlists in place of the drawn cells
VIEW ?=

peaking-sweep: layout
	status=0; \
	$(SIM) peaking --corner ss_cold,tt $(VIEW) || status=1; \
	$(SIM) ac --corner $(CORNERS) --at gain=0 --at peak=0,1,2,3,4,5,6,7 -j 3 $(VIEW) \
		--out build/signoff/peak-codes || status=1; \
	$(SIM) peak_change --corner $(CORNERS) -j 2 $(VIEW) || status=1; \
	exit $$status

# every gain mode's residual offset after the power-on search, 16 mismatch samples at each corner
mode-mismatch: build
	$(SIM) cal --corner $(CORNERS) --samples 16 -j 4 --out build/signoff/mode-mismatch

cal-mismatch: build
	$(SIM) cal --corner $(CORNERS) --samples 32 -j 3 --out build/signoff/cal-mismatch
	$(SIM) comparator_offset --corner $(CORNERS) --samples 32 -j 3 --out build/signoff/comparator-mismatch

# plain and threshold eye against amplitude in every gain mode at tt and ss_cold, and the datasheet curve
# The sweeps judge the mode rows at every amplitude, and those outside a mode's range miss them by design,
# so the status is the plot's, which lists every run that gave no eye.
RANGE := build/signoff/input-range
input-range: layout
	-$(SIM) range_eye --corner tt,ss_cold --at gain=0 --at residual=8 \
		--at pp=5u,7u,9u,11u,15u,25u,40u,60u,80u,100u,120u,150u -j 3 --out $(RANGE).high
	-$(SIM) range_eye --corner tt,ss_cold --at gain=1 --at residual=13 \
		--at pp=30u,45u,55u,70u,100u,200u,350u,500u,700u,1m -j 3 --out $(RANGE).mid
	-$(SIM) range_eye --corner tt,ss_cold --at gain=2 --at residual=13 \
		--at pp=150u,200u,250u,300u,500u,1m,1.5m,2m,3m -j 3 --out $(RANGE).low
	$(PYTHON) scripts/plot_input_range.py doc/datasheet_input_range.png $(RANGE).high $(RANGE).mid $(RANGE).low
