# ----------------------------------------------------------------------
# Makefile -- build, test and sign off the altaxon cells
# ----------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
BUILD   := build

.PHONY: all primitives column build test signoff clean

all: build test signoff

primitives:
	$(PYTHON) -m altaxon.build primitives --out $(BUILD)

column:
	$(PYTHON) -m altaxon.build column --out $(BUILD)

build: primitives column

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/column.toml

clean:
	rm -rf $(BUILD)
