SIGNOFF ?= signoff
CONFIG := signoff/ormct2.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
# benches run python3 from PATH, so the venv goes first
WITH_VENV := PATH=$(abspath $(VENV))/bin:$$PATH

.PHONY: test modulator loop signoff clean

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

loop: $(VENV)/ready
	$(PYTHON) design/loop.py

modulator: $(VENV)/ready
	$(WITH_VENV) $(SIGNOFF) sim $(CONFIG) modulator --corner tt
	cp build/signoff/ormct2.sim.modulator/spec/modulator/tt/modulator.png build/modulator_tt.png
	@echo "bitstream and integrator outputs: build/modulator_tt.png"

signoff: $(VENV)/ready
	$(WITH_VENV) $(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
