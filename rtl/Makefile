ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD := $(ROOT)/build/rtl

IVERILOG := iverilog
VVP      := vvp
VERILATOR := verilator

DESIGN := ullage_logic.sv ullage_sar.sv
# the kit's Verilog model of its clock-gate cell, read as a library
PDK_ROOT ?= /opt/pdk
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CELLS := -l $(KIT_CELLS)/sg13g2_udp.v -l $(KIT_CELLS)/sg13g2_stdcell.v
COSIM  := $(BUILD)/ullage_cosim.vvp
RESET_TB := $(BUILD)/reset_tb.vvp
MODEL_TB := $(ROOT)/tests/logic/model_tb.sv
MODEL_BENCHES := $(BUILD)/model_launch_tb.vvp $(BUILD)/model_calibration_tb.vvp

.PHONY: all cosim reset-test model smoke lint clean

all: cosim

cosim: $(COSIM)

# the wrapper goes first so that its timescale covers the design files
$(COSIM): ullage_cosim.sv $(DESIGN) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s ullage_cosim -o $@ ullage_cosim.sv $(DESIGN) $(CELLS)

$(RESET_TB): $(ROOT)/tests/logic/reset_tb.sv $(DESIGN) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s reset_tb -o $@ $(ROOT)/tests/logic/reset_tb.sv $(DESIGN) $(CELLS)

reset-test: $(RESET_TB)
	$(VVP) -n $(RESET_TB)

# the behavioural model under its two testbenches, whose timescale goes first
model: $(MODEL_BENCHES)

$(BUILD)/model_%.vvp: $(MODEL_TB) ullage_model.sv $(DESIGN) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s model_$* -o $@ $(MODEL_TB) ullage_model.sv $(DESIGN) $(CELLS)

# the deck names the model relative to the project root
smoke: $(COSIM)
	cd $(ROOT) && ngspice -b tests/cases/cosim_smoke.sp

lint:
	$(VERILATOR) --lint-only -Wall -Wno-TIMESCALEMOD -Wno-SPECIFYIGN --top-module ullage_logic kit_cells.vlt $(DESIGN) -v $(KIT_CELLS)/sg13g2_udp.v -v $(KIT_CELLS)/sg13g2_stdcell.v

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
