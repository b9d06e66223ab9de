PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed

# The package is installed in editable form from wherever the venv was made, so a copy of the tree
# (a fault's copy, say) must put its own sources first.
export PYTHONPATH := $(CURDIR)

.PHONY: all venv build views place placements generality signoff test clean

all: build signoff

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $(STAMP)

venv: $(STAMP)

build: $(STAMP)
	$(BIN)/yardsizer build

# copy the built schematics, LEF, Verilog and lclayout tech file over the committed ones
views: build
	$(BIN)/yardsizer views

place: $(STAMP)
	$(BIN)/yardsizer place $(CELL)

# place every cell again with lclayout and compare with the stored placements
placements: $(STAMP)
	$(BIN)/yardsizer place --check
	$(BIN)/yardsizer place --check --table tech/generality.toml

# gates that are not library cells, through the same drawing; a cell that can't be drawn is left out
# of build/generality, so signoff reports it
generality: $(STAMP) build
	$(BIN)/yardsizer build --keep-going --table tech/generality.toml --out build/generality
	signoff run signoff/generality.toml --only drc,lvs

signoff:
	signoff run signoff/yardsizer.toml

test: $(STAMP)
	$(BIN)/pytest -q

clean:
	rm -rf build
