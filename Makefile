PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed
YARDSIZER := $(BIN)/python -m yardsizer
PACKAGES = $$($(PYTHON) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
	print(" ".join(project["dependencies"] + project["optional-dependencies"]["test"]))')

# The venv holds only the packages that pyproject.toml lists. The tool runs from this tree's own
# sources, so a copy of the tree (a fault's copy, say) runs its own.
export PYTHONPATH := $(CURDIR)

.PHONY: all venv build views place placements generality characterise block block-picture keeper keeper-check upset signoff \
	test clean

all: build characterise block signoff

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet $(PACKAGES)
	touch $(STAMP)

venv: $(STAMP)

# the keeper loop's plot needs matplotlib, which CI does not install
STUDY_STAMP := $(VENV)/.study
$(STUDY_STAMP): $(STAMP)
	$(BIN)/pip install --quiet $$($(PYTHON) -c 'import tomllib; \
		print(" ".join(tomllib.load(open("pyproject.toml", "rb"))["project"]["optional-dependencies"]["study"]))')
	touch $(STUDY_STAMP)

build: $(STAMP)
	$(YARDSIZER) build

# copy the built Liberty, then the schematics, LEF, Verilog (with delays from that Liberty) and lclayout
# tech file over the committed ones
views: build
	$(YARDSIZER) views

# Liberty of every cell at each corner of the locked limits: ngspice on the netlists that signoff extract
# writes, one thread a run, WORKERS runs at once
WORKERS ?= 2
characterise: build
	signoff extract signoff/yardsizer.toml
	$(YARDSIZER) characterise --workers $(WORKERS)

place: $(STAMP)
	$(YARDSIZER) place $(CELL)

# place every cell again with lclayout and compare with the stored placements
placements: $(STAMP)
	$(YARDSIZER) place --check
	$(YARDSIZER) place --check --table tech/generality.toml

# gates that are not library cells, through the same drawing; a cell that can't be drawn is left out
# of build/generality, so signoff reports it
generality: $(STAMP) build
	$(YARDSIZER) build --keep-going --table tech/generality.toml --out build/generality
	signoff run signoff/generality.toml --only drc,lvs

# the routed block: a netlist of every row cell from the cell table, placed and routed by OpenROAD,
# and its GDS merged with the cells' own by KLayout
block: build
	$(YARDSIZER) block
	BLOCK_OUT=build/block openroad -exit -no_init flow/block.tcl > build/block/flow.log 2>&1 || \
		{ tail -30 build/block/flow.log; exit 1; }
	grep -E '^(step|flow)' build/block/flow.log
	$(YARDSIZER) block --report

block-picture:
	klayout -zz -r flow/picture.py -rd gds_file=build/block/ys_pipeline.gds -rd png_file=doc/block.png

# the keeper sizing loop, outside CI: every point placed by lclayout, drawn, extracted by signoff and measured,
# KEEPER_WORKERS points at once; it writes build/keeper/pareto.csv, doc/keeper_pareto.md and its plot, and each
# gate's chosen sizes into tech/cells.toml. It prints the time of each point and the total.
KEEPER_WORKERS ?= 2
keeper: build $(STUDY_STAMP)
	$(YARDSIZER) keeper --workers $(KEEPER_WORKERS) --docs --choose

# two points of ys_th22_1 from stored placements, as the keeper_reads_prelayout fault runs them
keeper-check: build
	$(YARDSIZER) keeper ys_th22_1 --points ys_th22_k21,ys_th22_k24 --stored --out build/keeper_check

# the upset study, outside CI (signoff runs the same searches as its upset bench): both bisections of every
# storage node at each corner on the netlists that signoff extract writes, and the node spacing from the GDS;
# it writes build/upset/upset.csv and doc/upset.md
UPSET_WORKERS ?= 2
upset: build
	signoff extract signoff/yardsizer.toml
	$(YARDSIZER) upset --workers $(UPSET_WORKERS) --docs

signoff:
	signoff run signoff/yardsizer.toml

test: $(STAMP)
	$(BIN)/pytest -q

clean:
	rm -rf build
