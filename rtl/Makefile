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

# Compile and run the testbench
$(BUILD)/tb_faite_logic.vvp: $(ROOT)/rtl/tb_faite_logic.sv $(ROOT)/rtl/faite_logic.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_faite_logic -o $@ $^

test: $(BUILD)/tb_faite_logic.vvp
	cd $(BUILD) && $(VVP) -n $< | tee tb_faite_logic.log
	tail -n 1 $(BUILD)/tb_faite_logic.log | grep -q ' 0 failed$$'

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
