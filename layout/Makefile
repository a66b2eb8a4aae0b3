# FAITE layouts from Magic Tcl

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD := $(ROOT)/build/layout
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := $(patsubst $(ROOT)/layout/%.tcl,%,$(wildcard $(ROOT)/layout/faite_*.tcl))

.PHONY: all clean

all: $(CELLS:%=$(BUILD)/%.gds)

# Run one cell's script in batch; it writes CELL.mag and CELL.gds into the build folder
$(BUILD)/%.gds: $(ROOT)/layout/%.tcl | $(BUILD)
	cd $(BUILD) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > $*.log 2>&1 < /dev/null || { tail -n 20 $*.log; exit 1; }
	test -s $@

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
