# OMERA receive lane
CORNER ?= tt
RATE ?= 2.0
CHANNEL ?= ch14db
VENV ?= .venv
PYTHON := $(VENV)/bin/python
SIM := PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/omera.toml

.PHONY: setup test rtl-test lint lane model logic flow logic-delays adapt params detector_cases crossed ctle balance tune tune-settle slicer sign-trial channel sources windows weights plots signoff layout clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

test: setup
	$(PYTHON) -m pytest -q tests tb

rtl-test: setup
	$(PYTHON) -m pytest -q tb

RTL := $(wildcard rtl/*.sv)

lint:
	@mkdir -p build
	verilator --lint-only -Wall -Irtl --top-module omera_ctrl $(RTL)
	iverilog -g2012 -Wall -I rtl -o build/lint.vvp $(RTL)
	yosys -q -p "read_verilog -sv -I rtl $(RTL); synth -top omera_ctrl" -l build/lint_yosys.log

# one run folder for each channel, rate and corner, so that a sweep can run side by side
LANE_OUT = build/lane/$(CHANNEL)/$(RATE)/$(CORNER)

lane: setup
	OMERA_RATE=$(RATE) OMERA_CHANNEL=$(CHANNEL) $(SIM) lane --corner $(CORNER) --out $(LANE_OUT)

model: setup
	$(SIM) model --corner $(CORNER)

logic: setup
	$(SIM) logic

# The logic through ORFS on sky130hd (flow/run.sh) in the flow bench's own folder
flow: setup
	$(SIM) flow

# The routed logic's delays on the gm search's race at every Liberty corner, for the benches' co-simulation
logic-delays: setup
	sh flow/run.sh build/flow
	$(PYTHON) scripts/logic_delays.py build/flow omera/logic_delays.json

PARAMS_FILE := tests/cases/model_params_tt.json

# Training on the committed tt parameters, or, with CORNER on the command line, on blocks characterised there
adapt: setup
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(PYTHON) scripts/adapt.py --rate $(RATE) --channel $(CHANNEL) \
		$(if $(filter command line,$(origin CORNER)),--corner $(CORNER))

# The logic bench's parameter file, characterised through signoff at tt
params: setup
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(PYTHON) scripts/adapt.py --corner tt --save $(PARAMS_FILE)

# The detector bench's least slopes and balance levels per corner, and the nominal circuit's response to
# that signal. tt takes the parameters of make params, the other corners a characterisation in build/params.
DETECTOR_CORNERS := tt ss_hot ff_cold
detector_cases: setup build/layout/ctle.gds
	mkdir -p build/params
	for corner in ss_hot ff_cold; do \
		PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(PYTHON) scripts/adapt.py --corner $$corner --save build/params/$$corner.json || exit 1; \
	done
	$(PYTHON) scripts/detector_slopes.py $(PARAMS_FILE) tests/cases/detector_slopes_tt.json
	for corner in ss_hot ff_cold; do \
		$(PYTHON) scripts/detector_slopes.py build/params/$$corner.json tests/cases/detector_slopes_$$corner.json || exit 1; \
	done
	for corner in $(DETECTOR_CORNERS); do \
		PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(PYTHON) scripts/detector_reference.py --corner $$corner || exit 1; \
	done

ctle: setup
	$(SIM) ctle --corner $(CORNER)
	$(SIM) ctle_cal --corner $(CORNER)

balance: setup
	$(SIM) balance --corner $(CORNER)

tune: setup
	$(SIM) tune --corner $(CORNER)

# the replica timed at delays after a gm code step, at CORNER, which may be a crossed corner
tune-settle: setup
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim benches/crossed.toml tune_settle --corner $(CORNER) \
		--out build/tune_settle/$(CORNER)

slicer: setup
	$(SIM) slicer --corner $(CORNER)
	$(SIM) slicer_trim --corner $(CORNER) --samples 20

# the detector's calibration in one transient over a sweep of injected offsets at tt (R20), outside CI, one
# rate after the other with three ngspice runs each (about 2 hours each); OMERA_SWEEP and OMERA_OFFSETS_MV
# narrow it
sign-trial: setup
	$(SIM) sign_trial_0g625 --corner tt --out build/sign_trial/0g625
	$(SIM) sign_trial_2g0 --corner tt --out build/sign_trial/2g0

# every block's shortest bench at the crossed corners, outside CI
CROSSED := PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim benches/crossed.toml
CROSSED_CORNERS ?= ss_cold ff_hot ss_rclow ff_rchigh
CROSSED_BENCHES ?= frontend bias slicer clkpath wordorder ctle ctle_cal tune

crossed: setup
	@status=0; \
	for corner in $(CROSSED_CORNERS); do \
	  for bench in $(CROSSED_BENCHES); do \
	    $(CROSSED) $$bench --corner $$corner --out build/crossed/$$bench/$$corner || status=1; \
	  done; \
	  $(CROSSED) slicer_trim --corner $$corner --samples 0 --out build/crossed/slicer_trim/$$corner || status=1; \
	done; \
	exit $$status

channel: setup
	$(PYTHON) scripts/gen_channel.py

sources: setup
	$(PYTHON) scripts/gen_bench_sources.py

windows: setup
	$(PYTHON) -m linkmodel.spectrum --svh

# The balance weights and the noiseless map on blocks characterised at the three locked corners
MAP_CORNERS := tt ss_hot ff_cold
weights: setup
	mkdir -p build/weights
	for corner in $(MAP_CORNERS); do \
		PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(PYTHON) scripts/adapt.py --corner $$corner --save build/weights/$$corner.json || exit 1; \
	done
	$(PYTHON) scripts/weights.py $(foreach corner,$(MAP_CORNERS),build/weights/$(corner).json)

LANE_RUN ?= $(LANE_OUT)/spec/lane/$(CORNER)

plots: setup
	$(PYTHON) scripts/plot_channel.py
	$(PYTHON) scripts/plot_eye.py $(LANE_RUN) doc/eye_$(CORNER).png
	$(PYTHON) scripts/adapt.py --rate 2.0 --channel ch14db --out build/adapt/plot
	$(PYTHON) scripts/plot_training.py build/adapt/plot doc/training_trace.png

# The CTLE drawn by Magic from the kit's generators, then signoff's DRC, LVS and extraction.
# Magic keeps going after a Tcl error, so the log is searched for one.
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/layout/ctle.gds: layout/ctle.tcl
	test -f $(MAGICRC) || { echo "no Magic setup for the kit at $(MAGICRC)" >&2; exit 1; }
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && echo "quit -noprompt" | magic -dnull -noconsole -rcfile $(MAGICRC) \
		../../layout/ctle.tcl > magic.log 2>&1
	@if grep -B2 -A8 -E "^Error|invoked from within" build/layout/magic.log; then rm -f $@; exit 1; fi
	test -s $@

layout: build/layout/ctle.gds
	signoff run signoff/ctle.toml --only drc,lvs,pex
	signoff extract signoff/ctle.toml ctle

signoff: setup
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/omera.toml

clean:
	rm -rf build
