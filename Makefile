PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed

.PHONY: all venv build views place signoff test clean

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

signoff:
	signoff run signoff/yardsizer.toml

test: $(STAMP)
	$(BIN)/pytest -q

clean:
	rm -rf build
