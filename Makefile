PYTHON ?= python3
BENCH ?= iout
CORNER ?= tt
TABLES ?= tables
CONFIG := signoff/kaobi.toml
VENV := build/venv
BENCHES := iout tempco line startup step power stability

.PHONY: all typical tables budget sim test layout plots-layout signoff ci clean mismatch-breakdown mc300 mc-corners crossings \
	model model-cards model-sweeps datasheet

all: typical

# python packages of the tests, in a venv of the build folder
$(VENV)/bin/python:
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check pytest numpy gdstk

# typical characterisation, every testbench at tt side by side on one core each, then one table of
# every row
# a failed run fails the target only after the table, so that every run is reported
TYPICAL_OUT := build/typical
TYPICAL_JOBS ?= $(words $(BENCHES))
typical: tables budget layout
	rm -rf $(TYPICAL_OUT)
	mkdir -p $(TYPICAL_OUT)
	for bench in $(BENCHES); do echo $$bench; done | \
	  xargs -P $(TYPICAL_JOBS) -n 1 sh -c 'start=$$(date +%s); \
	    signoff sim $(CONFIG) $$0 --corner tt --samples 0 -j 1 --out $(TYPICAL_OUT)/$$0 > $(TYPICAL_OUT)/$$0.log 2>&1; \
	    code=$$?; end=$$(date +%s); echo "$$code $$start $$end" > $(TYPICAL_OUT)/$$0.status; \
	    echo "$$0: signoff sim exit $$code after $$((end - start)) s"'
	$(PYTHON) tools/typical_table.py $(CONFIG) $(TYPICAL_OUT) $(BENCHES) --out $(TYPICAL_OUT)/table.md

tables: $(VENV)/bin/python
	$(VENV)/bin/python tools/gmid_tables.py --out $(TABLES) --work build/gmid

budget: $(VENV)/bin/python
	$(VENV)/bin/python tools/budget.py

# drawn leaves and the top cell kaobi, one GDS a cell in build/gds, the mim cells from magic
layout: $(VENV)/bin/python
	$(VENV)/bin/python layout/core.py

# layout pictures for the documents, with the klayout module
plots-layout: layout
	$${PYTHON_EXE:-/opt/eda/bin/python} tools/plot_layout.py

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# behavioural model, compiled from source
model: build/model/kaobi.osdi
build/model/kaobi.osdi: model/kaobi.va
	mkdir -p build/model
	openvaf model/kaobi.va -o $@

# parameter cards of the three corners, fitted by the model testbench, outside CI
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_RUNS := build/model/runs
model-cards: layout
	rm -rf $(MODEL_RUNS)
	mkdir -p $(MODEL_RUNS)
	for corner in $(MODEL_CORNERS); do \
	  (signoff sim $(CONFIG) model --corner $$corner --samples 0 -j 1 --out $(MODEL_RUNS)/$$corner \
	    > $(MODEL_RUNS).$$corner.log 2>&1 || echo "signoff sim exit $$? at $$corner") & \
	done; wait
	$(PYTHON) tools/model_cards.py $(MODEL_RUNS) model/cards $(MODEL_CORNERS)

# long sweeps of the model at each corner beside transistor runs outside its fitted range, outside CI;
# the cards and kit headers come from make model-cards, which is not run again here, and the page
# and plots are written even when a part fails, the script then exiting non-zero
model-sweeps: model layout $(VENV)/bin/python
	$(VENV)/bin/python tools/model_sweeps.py -j 2 $(MODEL_CORNERS)

# datasheet runs, plots and table, outside CI: the model testbench on the schematics, the
# waveform, noise and compliance testbenches at the model corners, two single-core runs at a
# time; the plots also read build/model/runs (make model-cards) and build/mc300 (make mc300),
# the table the sign-off run (make signoff), and both fail on missing or stale data
DATASHEET_CONFIG := signoff/outside_ci/datasheet.toml
DATASHEET_OUT := build/datasheet
DATASHEET_BENCHES := startup step noise compliance
# testbenches run again with parameters set, as BENCH:NAME=VALUE with :NAME=VALUE for each
# further one, into BENCH_NAME_VALUE_NAME_VALUE
# signoff adds these to every row's own conditions, so rows that sweep another parameter also run
# their own points, which the plots do not read
DATASHEET_AT := startup:ramp=1m startup:dip_level=0:dip_hold=1m
datasheet: layout
	rm -rf $(DATASHEET_OUT)
	mkdir -p $(DATASHEET_OUT)
	{ for corner in $(MODEL_CORNERS); do echo model $$corner; done; \
	  for bench in $(DATASHEET_BENCHES) $(DATASHEET_AT); do \
	    for corner in $(MODEL_CORNERS); do echo $$bench $$corner; done; done; } | \
	  xargs -P 2 -n 2 sh -c 'bench=$${0%%:*}; name=$$bench; out=; \
	    case $$0 in *:*) out="--at $$(echo $${0#*:} | sed "s/:/ --at /g")"; \
	      name=$${bench}_$$(echo $${0#*:} | tr =: __);; esac; \
	    if [ $$0 = model ]; then out="--schematic --out $(DATASHEET_OUT)/model_sch/$$1"; \
	    else out="$$out --out $(DATASHEET_OUT)/$$name/$$1"; fi; \
	    signoff sim $(DATASHEET_CONFIG) $$bench --corner $$1 --samples 0 -j 1 $$out \
	      > $(DATASHEET_OUT)/$$name.$$1.log 2>&1 \
	      || echo "signoff sim exit $$? at $$name $$1"'
	$${PYTHON_EXE:-/opt/eda/bin/python} tools/datasheet_plots.py layout
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check matplotlib
	$(VENV)/bin/python tools/datasheet_plots.py plots
	$(VENV)/bin/python tools/datasheet_table.py doc/datasheet_table.rst

test: $(VENV)/bin/python
	$(VENV)/bin/python -m pytest -q tests

signoff:
	signoff run $(CONFIG)

ci:
	bash .ci/run

# threshold-mismatch breakdown of the first cut and the current schematics, outside CI
# 9.7 is the first cut's mismatch row over 30 samples, recorded at commit 252aea0
# signoff sim exits non-zero on a missed row, so its status is only printed, and the script fails on a missing figure
MISMATCH_OUT := build/mismatch
mismatch-breakdown:
	signoff sim $(CONFIG) iout --corner tt --samples 30 --schematic -j 2 --out $(MISMATCH_OUT)/mc30 || echo "signoff sim exit $$?"
	$(PYTHON) tools/mismatch_breakdown.py --first-cut 252aea0 --first-cut-sampled 9.7 \
	  --sampled $(MISMATCH_OUT)/mc30/spec/values.csv --work $(MISMATCH_OUT)

# long mismatch run at tt, outside CI, with the drawn leaves from their layouts
MC_SAMPLES ?= 300
MC300_OUT := build/mc300
MC300_RUN = signoff sim $(CONFIG) iout --corner tt --samples $(MC_SAMPLES) -j 2 --out $(MC300_OUT)
mc300: layout
	$(PYTHON) tools/mc_summary.py stamp --target "mc300 MC_SAMPLES=$(MC_SAMPLES)" build/mc300.json -- $(MC300_RUN)
	$(MC300_RUN) || echo "signoff sim exit $$?"
	$(PYTHON) tools/mc_summary.py summary build/mc300.json $(MC300_OUT) doc/mc300.rst

# mismatch runs at the cold and hot corners, outside CI, where the row is not locked
MC_CORNER_SAMPLES ?= 100
MC_CORNER_RUN = signoff sim $(CONFIG) iout --corner $$corner --samples $(MC_CORNER_SAMPLES) -j 2 --out build/mc_$$corner
mc-corners: layout
	for corner in ss_cold ff_hot; do \
	  $(PYTHON) tools/mc_summary.py stamp --target "mc-corners MC_CORNER_SAMPLES=$(MC_CORNER_SAMPLES)" build/mc_$$corner.json -- \
	    $(MC_CORNER_RUN); \
	  $(MC_CORNER_RUN) || echo "signoff sim exit $$? at $$corner"; \
	  $(PYTHON) tools/mc_summary.py summary build/mc_$$corner.json build/mc_$$corner doc/mc_$$corner.rst --corner $$corner || exit 1; \
	done

# every testbench at every crossing corner, outside CI, CROSSINGS_JOBS single-core runs at a time
CROSSINGS_CONFIG := signoff/outside_ci/crossings.toml
CROSSINGS_OUT := build/crossings
CROSSINGS_JOBS ?= 2
CROSSINGS_PAGE ?= doc/crossings.rst
CROSSING_BENCHES ?= $(shell $(PYTHON) tools/crossings.py benches $(CROSSINGS_CONFIG))
CROSSING_CORNERS ?= $(shell $(PYTHON) tools/crossings.py corners $(CROSSINGS_CONFIG))
crossings: layout
	rm -rf $(CROSSINGS_OUT)
	$(PYTHON) tools/mc_summary.py stamp --target crossings $(CROSSINGS_OUT)/stamp.json -- \
	  signoff sim $(CROSSINGS_CONFIG) BENCH --corner CORNER --samples 0 -j 1 --out $(CROSSINGS_OUT)/BENCH/CORNER
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do echo $$bench $$corner; done; done | \
	  xargs -P $(CROSSINGS_JOBS) -n 2 sh -c 'start=$$(date +%s); \
	    signoff sim $(CROSSINGS_CONFIG) $$0 --corner $$1 --samples 0 -j 1 --out $(CROSSINGS_OUT)/$$0/$$1 \
	      > $(CROSSINGS_OUT)/$$0.$$1.log 2>&1; \
	    echo "$$? $$start $$(date +%s)" > $(CROSSINGS_OUT)/$$0.$$1.status'
	$(PYTHON) tools/crossings.py summary $(CROSSINGS_CONFIG) $(CROSSINGS_OUT)/stamp.json $(CROSSINGS_OUT) \
	  $(CROSSINGS_PAGE) --benches $(CROSSING_BENCHES) --corners $(CROSSING_CORNERS) --jobs $(CROSSINGS_JOBS)

clean:
	rm -rf build
