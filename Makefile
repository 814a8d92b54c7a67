IVERILOG ?= iverilog
YOSYS ?= yosys
NGSPICE ?= ngspice
PDK_ROOT ?= /opt/pdk
KIT := ihp-sg13g2

BUILD_DIR := build
RTL_DIR := $(BUILD_DIR)/rtl
SMOKE_DIR := $(BUILD_DIR)/smoke

FSM_SOURCES := rtl/napix_fsm.sv
COSIM_SOURCES := rtl/napix_fsm_cosim.sv $(FSM_SOURCES)
COSIM_VVP := $(RTL_DIR)/napix_fsm_cosim.vvp
FSM_DIR := $(BUILD_DIR)/fsm
VVP ?= vvp

.PHONY: all rtl lint smoke fsm flow clean

all: rtl

rtl: $(COSIM_VVP)

$(COSIM_VVP): $(COSIM_SOURCES)
	mkdir -p $(RTL_DIR)
	$(IVERILOG) -g2012 -Wall -s napix_fsm_cosim -o $@ $(COSIM_SOURCES)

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

# the FSM through the stock OpenROAD flow, about 3 CPU-minutes
flow:
	python3 flow/napix_flow.py

clean:
	rm -rf $(RTL_DIR) $(SMOKE_DIR) $(FSM_DIR) $(BUILD_DIR)/flow

# tests of the measurement code, then the whole sign-off
.PHONY: test focus
test: rtl
	python3 -m pytest -q tests
	@echo "Open rows (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/napix.toml

# the focus sweep at typical, printing its codes
focus: rtl
	@echo "focus: three whole-macro runs at tt side by side, 64 nA on 64, 16 and 4 pixels, about 2 minutes on 3 cores"
	signoff sim signoff/napix.toml focus --corner tt

# each block's shortest bench at the corner crossings, outside CI
.PHONY: crossings
crossings:
	python3 crossings/run.py
