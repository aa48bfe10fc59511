# ----------------------------------------------------------------------
# Makefile -- build, test and sign off the altaxon cells
# ----------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
BUILD   := build
BUILT    = $(shell $(PYTHON) -c 'from altaxon.build import PRIMITIVES, CELLS; print(*PRIMITIVES, *CELLS)')

.PHONY: all primitives column build check-structure assist-study test signoff clean

all: build test signoff

primitives:
	$(PYTHON) -m altaxon.build primitives --out $(BUILD)

column:
	$(PYTHON) -m altaxon.build column --out $(BUILD)

build: primitives column

check-structure: build
	$(PYTHON) -m altaxon.measure.structure $(BUILT:%=$(BUILD)/gds/%.gds)

# start-up of the column schematic at ss_cold without the PSYN slew assist (doc/bias.rst)
assist-study:
	mkdir -p $(BUILD)/study/spice
	$(PYTHON) -c 'from altaxon.cells import column; print(column.circuit(assist=False).spice("altaxon/cells/column.py, assist=False"), end="")' > $(BUILD)/study/spice/column_1x4.spice
	$(SIGNOFF) sim signoff/column.toml startup --schematic --corner ss_cold -D spice=$(BUILD)/study/spice --out $(BUILD)/signoff/assist-study

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/column.toml
	$(SIGNOFF) run signoff/tile.toml

clean:
	rm -rf $(BUILD)
