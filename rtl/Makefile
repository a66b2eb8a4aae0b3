# FAITE logic build

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD := $(ROOT)/build/rtl
IVERILOG ?= iverilog
VVP ?= vvp

.PHONY: all test clean

all: $(BUILD)/faite_logic.vvp

# Compile the model that d_cosim loads, with acc split into 32-bit ports
$(BUILD)/faite_logic.vvp: $(ROOT)/rtl/faite_logic.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -DFAITE_COSIM -s faite_logic_cosim -o $@ $<

# Compile the testbenches
$(BUILD)/tb_%.vvp: $(ROOT)/rtl/tb_%.sv $(ROOT)/rtl/faite_logic.sv $(ROOT)/rtl/tb_faite_dut.svh | $(BUILD)
	$(IVERILOG) -g2012 -Wall -I $(ROOT)/rtl -s tb_$* -o $@ $(filter %.sv,$^)

# Run them and require clean figures
test: $(BUILD)/tb_faite_logic.vvp $(BUILD)/tb_faite_reset.vvp
	cd $(BUILD) && $(VVP) -n tb_faite_logic.vvp | tee tb_faite_logic.log
	cd $(BUILD) && $(VVP) -n tb_faite_reset.vvp | tee tb_faite_reset.log
	grep -qx 'failures = 0' $(BUILD)/tb_faite_logic.log
	grep -qx 'reset_unknown_bits = 0' $(BUILD)/tb_faite_reset.log

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
