PYTHON ?= python3
BENCH ?= iout
CORNER ?= tt
TABLES ?= tables
CONFIG := signoff/kaobi.toml
VENV := build/venv
BENCHES := iout tempco line startup power stability

.PHONY: all typical tables budget sim test layout plots-layout signoff ci clean

all: typical

# python packages of the tests, in a venv of the build folder
$(VENV)/bin/python:
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check pytest numpy gdstk

# typical characterisation, every testbench at tt
typical: tables budget
	for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 --out build/typical/$$bench || exit 1; \
	done

tables: $(VENV)/bin/python
	$(VENV)/bin/python tools/gmid_tables.py --out $(TABLES) --work build/gmid

budget: $(VENV)/bin/python
	$(VENV)/bin/python tools/budget.py

# drawn core, one GDS a cell in build/gds
layout: $(VENV)/bin/python
	$(VENV)/bin/python layout/core.py

# layout pictures for the documents, with the klayout module
plots-layout: layout
	$${PYTHON_EXE:-/opt/eda/bin/python} tools/plot_layout.py

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: $(VENV)/bin/python
	$(VENV)/bin/python -m pytest -q tests

signoff:
	signoff run $(CONFIG)

ci:
	bash .ci/run

clean:
	rm -rf build
