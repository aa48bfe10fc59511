# ----------------------------------------------------------------------
# Makefile -- build, test and sign off the altaxon cells
# ----------------------------------------------------------------------

PYTHON      ?= python3
SIGNOFF     ?= signoff
BUILD       := build
FRAME_SPICE ?= $(BUILD)/extracted
BUILT        = $(shell $(PYTHON) -c 'from altaxon.build import PRIMITIVES, CELLS; print(*PRIMITIVES, *CELLS)')

.PHONY: all primitives column build check-structure assist-study extract-column frame-full test signoff clean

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

extract-column: column
	$(SIGNOFF) extract signoff/column.toml column_1x4

# the whole 5 ms frame at tt against the split frame bench; FRAME_SPICE=build/spice runs the schematics
frame-full: $(if $(filter $(BUILD)/extracted,$(FRAME_SPICE)),extract-column)
	$(SIGNOFF) sim signoff/column.toml frame --schematic -D spice=$(FRAME_SPICE) --corner tt --out $(BUILD)/signoff/frame-split
	$(SIGNOFF) sim signoff/column.toml frame --schematic -D spice=$(FRAME_SPICE) --corner tt --at window=5m --out $(BUILD)/signoff/frame-full
	$(PYTHON) -m altaxon.measure.frame --compare $(BUILD)/signoff/frame-full/spec/values.csv $(BUILD)/signoff/frame-split/spec/values.csv

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/column.toml
	$(SIGNOFF) run signoff/tile.toml

clean:
	rm -rf $(BUILD)
