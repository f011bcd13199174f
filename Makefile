SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/cuechop.toml
CORNER ?= tt

.PHONY: all chain bench unit signoff test plots clean crossings

all: build/sequencer.vvp

include mk/sequencer.mk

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

test: all unit
	@echo "=== signoff/pending"; cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# CROSSINGS (outside CI, about half an hour on two cores)
crossings: all
	$(PYTHON) mk/crossings.py
