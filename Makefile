SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/cuechop.toml
LAYOUT_CONFIG := signoff/biquad.toml
CORNER ?= tt
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all chain bench unit signoff test plots clean layout extract layout-plot crossings datasheet flow model-records area

all: build/sequencer.vvp extract

include mk/sequencer.mk

# SECTION B LAYOUT
# The script takes under a second, so it runs on every make.
layout:
	mkdir -p build/gds
	$(LAYOUT_PYTHON) layout/biquad.py build/gds/biquad.gds

# Magic's extraction, then its fingers merged and its dummies dropped
# (layout/merge.py), which the benches simulate in about a third of the time.
extract: layout
	$(SIGNOFF) extract -D extracted= --out build/extract_log $(LAYOUT_CONFIG) biquad
	$(PYTHON) layout/merge.py build/extracted/biquad.spice build/extracted/biquad_merged.spice

layout-plot: layout
	$(LAYOUT_PYTHON) layout/plot.py build/gds/biquad.gds doc/biquad_layout.png

# MAIN JOB
chain: all
	$(SIGNOFF) sim $(CONFIG) chain --corner $(CORNER)

# ONE BENCH AT ONE CORNER (make bench BENCH=ac CORNER=slow_hot)
bench: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# SEQUENCER THROUGH THE STOCK ORFS FLOW (about a minute on two cores)
flow:
	flow/run.sh

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(LAYOUT_CONFIG)

test: all unit
	@echo "=== signoff/pending"; cat signoff/pending
	$(SIGNOFF) run $(LAYOUT_CONFIG)
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# CROSSINGS (outside CI, about half an hour on two cores)
crossings: all
	$(PYTHON) mk/crossings.py

# DATASHEET PLOTS AND TABLES (after a whole `signoff run`; RUN is the tree that ran it)
RUN ?= .

plots: layout-plot
	$(PYTHON) mk/plots.py $(RUN)

# DEVICE AREA OF THE CALIBRATION'S PARTS
area:
	$(PYTHON) mk/area.py

datasheet:
	$(PYTHON) mk/datasheet.py $(RUN)

# MODEL RECORDS (outside CI, about two minutes)
# Linearity and interferer sweeps of the real-number model at tt.
model-records:
	$(PYTHON) mk/model_records.py
