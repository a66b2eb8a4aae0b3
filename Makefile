# FAITE build and test

PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all rtl test pytest signoff system logic clean

all: rtl

rtl:
	$(MAKE) -C rtl all

# unit tests of the measurement code, then the whole sign-off
test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run signoff/faite.toml

# whole circuit at typical
system: all
	$(SIGNOFF) sim signoff/faite.toml system --corner tt

# logic testbench in Icarus
logic:
	$(MAKE) -C rtl test

clean:
	rm -rf build
