# ----------------------------------------------------------------------
# Makefile -- build, test and sign off the altaxon cells
# ----------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
BUILD   := build
BUILT    = $(shell $(PYTHON) -c 'from altaxon.build import PRIMITIVES, CELLS; print(*PRIMITIVES, *CELLS)')

.PHONY: all primitives column build check-structure test signoff clean

all: build test signoff

primitives:
	$(PYTHON) -m altaxon.build primitives --out $(BUILD)

column:
	$(PYTHON) -m altaxon.build column --out $(BUILD)

build: primitives column

check-structure: build
	$(PYTHON) -m altaxon.measure.structure $(BUILT:%=$(BUILD)/gds/%.gds)

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/column.toml
	$(SIGNOFF) run signoff/tile.toml

clean:
	rm -rf $(BUILD)
