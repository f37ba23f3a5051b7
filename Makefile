SIGNOFF ?= signoff
CONFIG := signoff/ormct2.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
# benches run python3 from PATH, so the venv goes first
WITH_VENV := PATH=$(abspath $(VENV))/bin:$$PATH

.PHONY: test modulator loop layout signoff mismatch crossings sndr-sweep logic flow opamp1-plot datasheet clean

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

loop: $(VENV)/ready
	$(PYTHON) design/loop.py

# drawn blocks, from the kit's pcells; the gds stays in build/
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRAWN := $(wildcard layout/integrator1.py layout/quantizer.py)

layout: $(patsubst layout/%.py,build/gds/%.gds,$(DRAWN))

build/gds/%.gds: layout/%.py $(wildcard layout/draw.py) ip/%.spice
	@mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r $< -rd output=$@

# signoff sim also judges the rows that this bench serves, so the run is judged here by the
# figures it printed; every 30 s meanwhile a line tells how far the transient and the block runs have got
MODULATOR_RUN := build/signoff/ormct2.sim.modulator/spec/modulator/tt

modulator: $(VENV)/ready layout
	@echo "modulator at tt: 200 clock cycles of transistors, several minutes on one core"
	@mkdir -p build
	@$(WITH_VENV) $(SIGNOFF) sim $(CONFIG) modulator --corner tt > build/modulator_tt.log 2>&1 & sim=$$!; \
	  $(PYTHON) benches/progress.py $$sim $(MODULATOR_RUN)/modulator_run.log 5.02e-6 30; \
	  wait $$sim; cat build/modulator_tt.log
	@grep -Eq '^modulator tt: .*density=' build/modulator_tt.log || { echo "the modulator run printed no density" >&2; exit 1; }
	@test -s $(MODULATOR_RUN)/modulator.png || { echo "the modulator run wrote no plot" >&2; exit 1; }
	cp $(MODULATOR_RUN)/modulator.png build/modulator_tt.png
	@echo "bitstream and integrator outputs: build/modulator_tt.png"

# 100 fixed seeds at every corner of the figures behind the test counts, beside the model bench's own 20
MISMATCH_CORNERS := tt,slow_cold,slow_hot,fast_hot
MISMATCH_RUN := $(SIGNOFF) sim benches/mismatch.toml mismatch_op skew --corner $(MISMATCH_CORNERS) --samples 100 -j 4 --out build/mismatch
MISMATCH_MODEL_RUN := $(SIGNOFF) sim $(CONFIG) model --corner $(MISMATCH_CORNERS) -j 2 --out build/mismatch_model

# the model run exits 1 while a row is missed, so it is judged by the figures that the summary reads
mismatch: $(VENV)/ready layout
	$(WITH_VENV) $(MISMATCH_RUN)
	-$(WITH_VENV) $(MISMATCH_MODEL_RUN)
	$(PYTHON) benches/mismatch_summary.py build/mismatch/spec/values.csv 100 "$(MISMATCH_RUN)" \
	  build/mismatch_model/spec/model "$(MISMATCH_MODEL_RUN)" "$$(git describe --always --dirty)" > build/mismatch.rst
	cp build/mismatch.rst doc/mismatch.rst

# each block's shortest bench once at the crossings outside the four corners
CROSSINGS := cold_fast_passives,hot_fast_low_supply,hot_fast_low_supply_slow_passives
CROSSINGS_RUN := $(SIGNOFF) sim benches/crossings.toml opamp1 opamp2 cmfb vref psrr quantizer startup dac_startup --corner $(CROSSINGS) --samples 0 -j 2 --out build/crossings

# signoff sim exits 1 while a row is missed, so the run is judged by the figures it wrote
crossings: $(VENV)/ready layout
	rm -rf build/crossings
	-$(WITH_VENV) $(CROSSINGS_RUN)
	@test -s build/crossings/spec/values.csv || { echo "the crossings run wrote no figures" >&2; exit 1; }
	$(PYTHON) benches/crossings_summary.py build/crossings/spec benches/crossings.toml signoff/pending "$(CROSSINGS_RUN)" "$$(git describe --always --dirty)" > build/crossings.rst
	cp build/crossings.rst doc/crossings.rst

# sndr of the model against input level at tt, with the spectrum at -6 dBFS
SWEEP_RUN := $(SIGNOFF) sim $(CONFIG) sndr_sweep --corner tt -j 2 --out build/sndr_sweep
SWEEP_FOLDER := build/sndr_sweep/spec/sndr_sweep/tt

sndr-sweep: $(VENV)/ready layout
	rm -rf build/sndr_sweep
	$(WITH_VENV) $(SWEEP_RUN)
	@test -s $(SWEEP_FOLDER)/sndr_sweep.csv || { echo "the sweep wrote no record" >&2; exit 1; }
	$(PYTHON) benches/sndr_sweep.py --page $(SWEEP_FOLDER)/sndr_sweep.csv "$(SWEEP_RUN)" "$$(git describe --always --dirty)" > build/sndr_sweep.rst
	cp build/sndr_sweep.rst doc/sndr_sweep.rst
	cp $(SWEEP_FOLDER)/sndr_sweep.png $(SWEEP_FOLDER)/spectrum.png doc/

# test-mode logic bench and its OpenROAD flow
logic: $(VENV)/ready
	$(WITH_VENV) $(SIGNOFF) sim $(CONFIG) logic --out build/s_logic -j 2

flow: $(VENV)/ready
	$(WITH_VENV) $(SIGNOFF) sim $(CONFIG) flow --out build/s_flow -j 2

# op-amp 1's loop gain and phase at tt, for the datasheet
OPAMP1_PLOT_RUN := $(SIGNOFF) sim $(CONFIG) opamp1 --corner tt -j 2 --out build/opamp1_plot

opamp1-plot: $(VENV)/ready layout
	rm -rf build/opamp1_plot
	$(WITH_VENV) $(OPAMP1_PLOT_RUN)
	$(PYTHON) benches/opamp1_plot.py build/opamp1_plot/spec/opamp1/tt/opamp1_loop.txt build/opamp1_loop.png \
		--title "op-amp 1 loop at tt, integrator1 extracted"
	cp build/opamp1_loop.png doc/opamp1_loop.png

# the page is written only once every row has been read, for example
# make datasheet SIGNOFF_RUN=build/signoff RUN_NAME="CI run of .ci/run on a clean clone of abc1234"
datasheet: $(VENV)/ready
	@test -n "$(SIGNOFF_RUN)" && test -n "$(RUN_NAME)" || { echo 'usage: make datasheet SIGNOFF_RUN=<folder> RUN_NAME="<name>"' >&2; exit 1; }
	$(PYTHON) benches/datasheet.py --run "$(SIGNOFF_RUN)" --name "$(RUN_NAME)" --out doc/datasheet.rst

signoff: $(VENV)/ready layout
	$(WITH_VENV) $(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
