# FAITE build and test

SIGNOFF ?= signoff
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

# project Python environment, made on first use
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl layout snapshots test pytest signoff system logic crossings ripple records plots venv clean

all: rtl layout

venv: $(PYTHON)

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pytest

rtl:
	$(MAKE) -C rtl all

layout:
	$(MAKE) -C layout all

# PNGs of the drawn cells for the documentation, committed with their generator
snapshots: layout
	$(KLAYOUT_PYTHON) layout/snapshot.py

# unit tests of the measurement code, then the whole sign-off
test: all pytest signoff

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each run whole; a failing one fails the target after the rest have run
signoff: $(PYTHON)
	@status=0; for config in $(CONFIGS); do \
	  echo "make: signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# whole circuit at typical
system: all $(PYTHON)
	$(SIGNOFF) sim signoff/faite.toml system --corner tt

# block benches at the crossings of the ranges, outside CI; the run's failures go into doc/crossings.md
crossings: all $(PYTHON)
	-$(SIGNOFF) run crossings/faite_crossings.toml 2>&1 | tee build/crossings.log
	$(PYTHON) doc/report.py crossings build/signoff/faite_crossings build/crossings.log

# whole macro under ripple at tt, outside CI; the run's figures and failures go into doc/ripple_records.md
ripple: all $(PYTHON)
	-$(SIGNOFF) run ripple/faite_ripple.toml 2>&1 | tee build/ripple.log
	$(PYTHON) doc/report.py ripple build/signoff/faite_ripple build/ripple.log

# long records on the model fitted at each corner, written into doc/model_records.md, outside CI
RECORD_CORNERS := tt ss_cold ff_hot
records: all $(PYTHON)
	for corner in $(RECORD_CORNERS); do \
	  $(SIGNOFF) sim signoff/faite.toml model --corner $$corner --samples 0 --out build/records_$$corner \
	    > build/records_$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) model/records.py $(foreach corner,$(RECORD_CORNERS),build/records_$(corner)/spec/model/$(corner)) \
	  > doc/model_records.md

# datasheet curves from a whole sign-off run of signoff/faite.toml and the model's records, outside CI
PLOT_RUN ?= build/signoff/faite
plots: $(PYTHON)
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py $(PLOT_RUN) doc/model_records.md

# logic testbench in Icarus
logic:
	$(MAKE) -C rtl test

clean:
	rm -rf build
