# ----------------------------------------------------------------------
# Makefile -- build, test and sign off the altaxon cells
# ----------------------------------------------------------------------

PYTHON    ?= python3
SIGNOFF   ?= signoff
BUILD     := build
EXTRACTED := build/extracted
RUN       ?= build/signoff/column
TILES     := tiles
TILE_8X8  := -D variant=-8x8 -D tiles=tile_8x8 -D first=tile_8x8 -D last=tile_8x8 -D views=build/
BUILT      = $(shell $(PYTHON) -c 'from altaxon.build import PRIMITIVES, CELLS; print(*PRIMITIVES, *CELLS)')

.PHONY: all primitives column tiles tile-times tile-8x8 characterise models views build check-structure assist-study \
        frame-full test signoff datasheet handover clean

all: build test signoff

primitives:
	$(PYTHON) -m altaxon.build primitives --out $(BUILD)

column:
	$(PYTHON) -m altaxon.build column --out $(BUILD)

tiles:
	$(PYTHON) -m altaxon.build $(TILES) --out $(BUILD)

# describe, place, route and netlist of four tile sizes (doc/tiles.rst)
tile-times:
	$(PYTHON) -m altaxon.cells.tile --time 1x4 2x2 4x4 8x8

# signoff extract writes into build/ whatever BUILD is
characterise: column tiles
	$(SIGNOFF) extract signoff/column.toml column_1x4
	$(PYTHON) -m altaxon.measure.characterise $(EXTRACTED)/column_1x4.spice --out $(BUILD)/datasheet/column_corners.csv
	$(SIGNOFF) extract signoff/tile.toml tile_2x2
	$(PYTHON) -m altaxon.measure.characterise $(EXTRACTED)/tile_2x2.spice --tile 2x2 --out $(BUILD)/datasheet/tile_2x2_corners.csv
	$(SIGNOFF) extract signoff/tile.toml tile_4x4
	$(PYTHON) -m altaxon.measure.characterise $(EXTRACTED)/tile_4x4.spice --tile 4x4 --out $(BUILD)/datasheet/tile_4x4_corners.csv

# cards from the committed corner table, which [[rebuilt]] holds equal to the built one
models:
	mkdir -p $(BUILD)/models
	openvaf models/neuron.va -o $(BUILD)/models/neuron.osdi
	$(PYTHON) -m altaxon.handover.cards datasheet/column_corners.csv --out $(BUILD)/models/neuron_corners.spice

views: column tiles
	$(PYTHON) -m altaxon.handover.lef $(BUILD)/gds/column_1x4.gds --cell column_1x4 --out $(BUILD)/lef/column_1x4.lef
	$(PYTHON) -m altaxon.handover.symbol --cell column_1x4 --out $(BUILD)/xschem/column_1x4.sym
	for tile in tile_2x2 tile_4x4; do \
	    $(PYTHON) -m altaxon.handover.lef $(BUILD)/gds/$$tile.gds --cell $$tile --out $(BUILD)/lef/$$tile.lef || exit 1; \
	    $(PYTHON) -m altaxon.handover.symbol --cell $$tile --out $(BUILD)/xschem/$$tile.sym || exit 1; \
	done

build: primitives column tiles characterise models views

# the 8x8 after make build: drawn, characterised, its schematic start-up, then signed off as tile-8x8
tile-8x8:
	$(PYTHON) -m altaxon.cells.tile --time 8x8
	$(PYTHON) -m altaxon.build tile_8x8 --out $(BUILD)
	$(SIGNOFF) extract signoff/tile.toml $(TILE_8X8) tile_8x8
	$(PYTHON) -m altaxon.measure.characterise $(EXTRACTED)/tile_8x8.spice --tile 8x8 --out $(BUILD)/datasheet/tile_8x8_corners.csv
	$(PYTHON) -m altaxon.handover.lef $(BUILD)/gds/tile_8x8.gds --cell tile_8x8 --out $(BUILD)/lef/tile_8x8.lef
	$(PYTHON) -m altaxon.handover.symbol --cell tile_8x8 --out $(BUILD)/xschem/tile_8x8.sym
	$(SIGNOFF) sim signoff/tile.toml tile_startup --schematic --corner ss_cold $(TILE_8X8) --out $(BUILD)/signoff/tile-8x8-schematic
	$(SIGNOFF) run signoff/tile.toml $(TILE_8X8); status=$$?; \
	    $(PYTHON) -m altaxon.handover.tile_report $(BUILD)/signoff/tile-8x8 $(BUILD)/signoff/tile-8x8-schematic || status=1; \
	    exit $$status

check-structure: primitives column
	$(PYTHON) -m altaxon.measure.structure $(BUILT:%=$(BUILD)/gds/%.gds)

# start-up of the column schematic at ss_cold without the PSYN slew assist (doc/bias.rst)
assist-study:
	mkdir -p $(BUILD)/study/spice
	$(PYTHON) -c 'from altaxon.cells import column; print(column.circuit(assist=False).spice("altaxon/cells/column.py, assist=False"), end="")' > $(BUILD)/study/spice/column_1x4.spice
	$(SIGNOFF) sim signoff/column.toml startup --schematic --corner ss_cold -D spice=$(BUILD)/study/spice --out $(BUILD)/signoff/assist-study

# the whole 5 ms frame at tt on the split frame bench's netlist, against that bench
frame-full: column
	$(SIGNOFF) sim signoff/column.toml frame --corner tt --out $(BUILD)/signoff/frame-split
	$(PYTHON) -m altaxon.measure.frame --full $(BUILD)/signoff/frame-split/spec/frame/tt $(BUILD)/signoff/frame-full
	$(PYTHON) -m altaxon.measure.frame --compare $(BUILD)/signoff/frame-full/mean.log $(BUILD)/signoff/frame-split/spec/values.csv

# one worker per core that this process may use; a file's tests stay on one worker
test:
	$(PYTHON) -m pytest -q -n $(shell nproc) --dist loadfile tests

# signoff empties the run's folder first, so the commit taken at the start is written after the run
signoff: build
	$(SIGNOFF) run signoff/primitives.toml
	commit=$$(git describe --always --dirty --abbrev=7) && $(SIGNOFF) run signoff/column.toml && echo $$commit > $(RUN)/commit
	$(SIGNOFF) run signoff/tile.toml

# the datasheet of the column from the run in RUN, whose folder names its commit
datasheet:
	$(PYTHON) -m altaxon.handover.datasheet $(RUN) --out doc/datasheet.rst --figures doc/figures

handover: signoff
	$(MAKE) datasheet

clean:
	rm -rf $(BUILD)
