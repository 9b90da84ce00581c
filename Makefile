# OMERA receive lane
CORNER ?= tt
RATE ?= 2.0
VENV ?= .venv
PYTHON := $(VENV)/bin/python
SIM := PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/omera.toml

.PHONY: setup test lane ctle balance slicer channel sources plots signoff clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

test: setup
	$(PYTHON) -m pytest -q tests

lane: setup
	OMERA_RATE=$(RATE) $(SIM) lane --corner $(CORNER)

ctle: setup
	$(SIM) ctle --corner $(CORNER)
	$(SIM) ctle_cal --corner $(CORNER)

balance: setup
	$(SIM) balance --corner $(CORNER)

slicer: setup
	$(SIM) slicer --corner $(CORNER)
	$(SIM) slicer_trim --corner $(CORNER) --samples 20

channel: setup
	$(PYTHON) scripts/gen_channel.py

sources: setup
	$(PYTHON) scripts/gen_bench_sources.py

LANE_RUN ?= build/signoff/omera.sim.lane/spec/lane/$(CORNER)

plots: setup
	$(PYTHON) scripts/plot_channel.py
	$(PYTHON) scripts/plot_eye.py $(LANE_RUN) doc/eye_$(CORNER).png

signoff: setup
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/omera.toml

clean:
	rm -rf build
