SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/cuechop.toml
LAYOUT_CONFIG := signoff/biquad.toml
CORNER ?= tt
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all chain bench unit signoff test plots clean layout layout-plot crossings

all: build/sequencer.vvp layout

include mk/sequencer.mk

# SECTION B LAYOUT
# The script takes under a second, so it runs on every make.
layout:
	mkdir -p build/gds
	$(LAYOUT_PYTHON) layout/biquad.py build/gds/biquad.gds

layout-plot: layout
	$(LAYOUT_PYTHON) layout/plot.py build/gds/biquad.gds doc/biquad_layout.png

# MAIN JOB
chain: all
	$(SIGNOFF) sim $(CONFIG) chain --corner $(CORNER)

# ONE BENCH AT ONE CORNER (make bench BENCH=ac CORNER=slow_hot)
bench: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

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
