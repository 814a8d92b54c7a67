IVERILOG ?= iverilog
YOSYS ?= yosys
NGSPICE ?= ngspice
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
KLAYOUT ?= klayout
KIT := ihp-sg13g2
KLAYOUT_TECH := $(PDK_ROOT)/$(KIT)/libs.tech/klayout

BUILD_DIR := build
RTL_DIR := $(BUILD_DIR)/rtl
SMOKE_DIR := $(BUILD_DIR)/smoke

FSM_SOURCES := rtl/napix_fsm.sv
COSIM_SOURCES := rtl/napix_fsm_cosim.sv $(FSM_SOURCES)
COSIM_VVP := $(RTL_DIR)/napix_fsm_cosim.vvp
# The frame benches start their first frame after a short wake-up count of their own (README, Simulation time).
EARLY_WAKE_CLOCKS := 40
EARLY_VVP := $(RTL_DIR)/napix_fsm_cosim_early.vvp
LAYOUT_DIR := $(BUILD_DIR)/layout
TILE_GDS := $(LAYOUT_DIR)/napix_tile.gds
BIAS_GDS := $(LAYOUT_DIR)/napix_bias.gds
INTEGRATOR_GDS := $(LAYOUT_DIR)/napix_integrator.gds
COMPARATOR_GDS := $(LAYOUT_DIR)/napix_comparator.gds
STEER_GDS := $(LAYOUT_DIR)/napix_steer.gds
VREF_GDS := $(LAYOUT_DIR)/napix_vref.gds
SHIFT_UP_GDS := $(LAYOUT_DIR)/napix_shift_up.gds
SHIFT_DOWN_GDS := $(LAYOUT_DIR)/napix_shift_down.gds
FSM_DIR := $(BUILD_DIR)/fsm
VIEW_DIR := $(BUILD_DIR)/view
VIEW_SOURCES := rtl/napix_view.sv $(FSM_SOURCES)
VVP ?= vvp

.PHONY: all rtl layout layout-tile layout-bias layout-integrator layout-comparator layout-steer layout-vref layout-shift-up
.PHONY: layout-shift-down plot plots lint smoke fsm view flow clean

all: rtl layout

rtl: $(COSIM_VVP) $(EARLY_VVP)

$(COSIM_VVP): $(COSIM_SOURCES)
	mkdir -p $(RTL_DIR)
	$(IVERILOG) -g2012 -Wall -s napix_fsm_cosim -o $@ $(COSIM_SOURCES)

$(EARLY_VVP): $(COSIM_SOURCES) Makefile
	mkdir -p $(RTL_DIR)
	$(IVERILOG) -g2012 -Wall -s napix_fsm_cosim -Pnapix_fsm_cosim.WAKE_CLOCKS=$(EARLY_WAKE_CLOCKS) -o $@ $(COSIM_SOURCES)

# Draw every block on every call; the planted layout faults rely on it.
layout: layout-tile layout-bias layout-integrator layout-comparator layout-steer layout-vref layout-shift-up layout-shift-down

# The kit's PCell library writes and then deletes a fixed file name in the temporary folder as it
# loads, so two drawings run at once (planted faults build side by side) remove each other's file.
# Each drawing therefore gets a temporary folder of its own.
DRAW = mkdir -p $(BUILD_DIR)/draw/$@ && TMPDIR=$(abspath $(BUILD_DIR)/draw/$@) KLAYOUT_PATH=$(KLAYOUT_TECH) $(PYTHON_EXE)

layout-tile:
	$(DRAW) layout/napix_tile.py $(TILE_GDS)

layout-bias:
	$(DRAW) layout/napix_bias.py $(BIAS_GDS)

layout-integrator:
	$(DRAW) layout/napix_integrator.py $(INTEGRATOR_GDS)

layout-comparator:
	$(DRAW) layout/napix_comparator.py $(COMPARATOR_GDS)

layout-steer:
	$(DRAW) layout/napix_steer.py $(STEER_GDS)

layout-vref:
	$(DRAW) layout/napix_vref.py $(VREF_GDS)

layout-shift-up:
	$(DRAW) layout/napix_shift_up.py $(SHIFT_UP_GDS)

layout-shift-down:
	$(DRAW) layout/napix_shift_down.py $(SHIFT_DOWN_GDS)

# the committed plots of the drawn blocks
plot: layout
	$(KLAYOUT) -zz -rd gds=$(TILE_GDS) -rd png=doc/tile.png -rd size=700 -r layout/plot.py
	$(KLAYOUT) -zz -rd gds=$(BIAS_GDS) -rd png=doc/bias.png -rd size=700 -r layout/plot.py
	$(KLAYOUT) -zz -rd gds=$(INTEGRATOR_GDS) -rd png=doc/integrator.png -rd size=700 -r layout/plot.py
	$(KLAYOUT) -zz -rd gds=$(COMPARATOR_GDS) -rd png=doc/comparator.png -rd size=700 -r layout/plot.py
	$(KLAYOUT) -zz -rd gds=$(STEER_GDS) -rd png=doc/steer.png -rd size=500 -r layout/plot.py
	$(KLAYOUT) -zz -rd gds=$(VREF_GDS) -rd png=doc/vref.png -rd size=500 -r layout/plot.py
	$(KLAYOUT) -zz -rd gds=$(SHIFT_UP_GDS) -rd png=doc/shift_up.png -rd size=500 -r layout/plot.py
	$(KLAYOUT) -zz -rd gds=$(SHIFT_DOWN_GDS) -rd png=doc/shift_down.png -rd size=400 -r layout/plot.py

# the datasheet's curves, drawn from the focus bench of a sign-off run
FOCUS_RESULTS ?= $(BUILD_DIR)/signoff/napix/spec/focus
plots: requirements
	python3 doc/plots.py --focus $(FOCUS_RESULTS) --output doc/focus_codes.png

lint:
	$(YOSYS) -q -p 'read_slang $(FSM_SOURCES); synth -top napix_fsm; check -assert'

# Run the smoke deck on a copy of the logic netlist with $ROOT resolved.
smoke: rtl
	mkdir -p $(SMOKE_DIR)/spice $(SMOKE_DIR)/tb
	sed 's|\$$ROOT|$(CURDIR)|g' spice/napix_logic.spice > $(SMOKE_DIR)/spice/napix_logic.spice
	cp tb/fsm_smoke.sp $(SMOKE_DIR)/tb/
	cp $(PDK_ROOT)/$(KIT)/libs.tech/ngspice/.spiceinit $(SMOKE_DIR)/
	cd $(SMOKE_DIR) && PDK=$(KIT) $(NGSPICE) -b tb/fsm_smoke.sp

# Rebuild on every run so that a patched copy of the RTL is never judged by an old build.
fsm:
	mkdir -p $(FSM_DIR)
	$(IVERILOG) -g2012 -Wall -s fsm_bench -o $(FSM_DIR)/fsm_bench.vvp tb/fsm_bench.sv tb/fsm_converter.sv $(FSM_SOURCES)
	$(VVP) -n $(FSM_DIR)/fsm_bench.vvp
	$(IVERILOG) -g2012 -Wall -s fsm_reset -o $(FSM_DIR)/fsm_reset.vvp tb/fsm_reset.sv $(FSM_SOURCES)
	$(VVP) -n $(FSM_DIR)/fsm_reset.vvp

# the behavioural view against the model and the transistor codes, rebuilt on every run like the FSM bench
view:
	mkdir -p $(VIEW_DIR)
	$(IVERILOG) -g2012 -Wall -I model -s view_bench -o $(VIEW_DIR)/view_bench.vvp tb/view_bench.sv $(VIEW_SOURCES)
	$(VVP) -n $(VIEW_DIR)/view_bench.vvp

# the FSM through the stock OpenROAD flow, about 3 CPU-minutes
flow:
	python3 flow/napix_flow.py

clean:
	rm -rf $(RTL_DIR) $(SMOKE_DIR) $(LAYOUT_DIR) $(FSM_DIR) $(VIEW_DIR) $(BUILD_DIR)/flow $(REQUIREMENTS_STAMP)

# the Python packages that the benches, the model and the plots import
REQUIREMENTS_STAMP := $(BUILD_DIR)/requirements.stamp
.PHONY: requirements
requirements: $(REQUIREMENTS_STAMP)

$(REQUIREMENTS_STAMP): requirements.txt
	python3 -m pip install --no-cache-dir --quiet --root-user-action=ignore -r requirements.txt
	mkdir -p $(BUILD_DIR)
	touch $@

# tests of the measurement code, then the tile's, the mismatch and the whole sign-off
.PHONY: test focus
test: requirements rtl layout
	python3 -m pytest -q tests
	@echo "Open rows (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/napix_tile.toml
	signoff run signoff/napix_bias.toml
	signoff run signoff/napix_integrator.toml
	signoff run signoff/napix_comparator.toml
	signoff run signoff/napix_steer.toml
	signoff run signoff/napix_vref.toml
	signoff run signoff/napix_shift_up.toml
	signoff run signoff/napix_shift_down.toml
	signoff run signoff/napix_macro.toml
	signoff run signoff/napix.toml

# the focus sweep at typical, printing its codes
focus: requirements rtl layout
	@echo "focus: three whole-macro runs at tt side by side, 64 nA on 64, 16 and 4 pixels, about 4 minutes on 3 cores"
	signoff sim signoff/napix.toml focus --corner tt

# each block's shortest bench and the whole-macro benches at the corner crossings, outside CI
.PHONY: crossings
crossings: requirements rtl layout
	python3 crossings/run.py

# the model's records at typical, outside CI, each fitted to a fresh run of the model bench
.PHONY: model-run model-linearity model-noise model-spgd model-gaussian model-view
MODEL_RUN := build/signoff/napix.sim.model/spec/model/tt
model-run: requirements rtl layout
	@echo "model-run: block runs and two whole-macro frames at tt, about 7 CPU-minutes on 2 cores"
	signoff sim signoff/napix.toml model --corner tt
	git describe --always --dirty > $(MODEL_RUN)/commit.txt

model-linearity: model-run
	python3 model/records.py linearity

model-noise: model-run
	python3 model/records.py noise

model-spgd: model-noise
	python3 model/records.py spgd

model-gaussian: model-run
	python3 model/records.py gaussian

# the behavioural view's parameters, model/napix_view.svh
model-view: model-run
	python3 model/write_view.py

# the 16 by 16 study's decks at three corners on the model run's extracted blocks, outside CI
.PHONY: study
study: model-run
	@echo "study: 22 short decks, about 12 CPU-minutes on 3 cores"
	PDK_ROOT=$(PDK_ROOT) MODEL_RUN=$(MODEL_RUN) sh study/run.sh
