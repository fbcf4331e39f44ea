# birow: source cells on 2.72 um rows, retargeted onto 3.33 um rows, and their views.
# `make` builds into build/; `make views` copies the built views over the committed ones.

PYTHON ?= python3.11
VENV := .venv
BIROW := $(VENV)/bin/birow
CELLS := inv_1 tap_1 fill_1
SOURCE := templates/rows272.toml
TARGET := templates/rows333.toml
RULES := rules/sky130.toml
TOOL := $(VENV)/.installed $(wildcard birow/*.py) $(SOURCE) $(TARGET) $(RULES)

SOURCE_MAG := $(CELLS:%=build/source/mag/birow_r272__%.mag)
TARGET_MAG := $(CELLS:%=build/mag/birow_r333__%.mag)
TARGET_LEF := $(CELLS:%=build/lef/birow_r333__%.lef) build/lef/birow_r333_site.lef
TARGET_SPICE := $(CELLS:%=build/spice/birow_r333__%.spice)

.PHONY: all check views clean
.DELETE_ON_ERROR:

all: $(SOURCE_MAG) $(TARGET_MAG) $(TARGET_LEF) $(TARGET_SPICE)

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-input -e '.[test]'
	touch $@

build/source/mag/birow_r272__%.mag: cells/%/sticks.toml $(TOOL)
	$(BIROW) generate cells/$* --template $(SOURCE) --rules $(RULES) --out $@

build/mag/birow_r333__%.mag: build/source/mag/birow_r272__%.mag $(TOOL)
	$(BIROW) retarget $< --from $(SOURCE) --to $(TARGET) --rules $(RULES) --out $@

build/lef/birow_r333__%.lef: build/mag/birow_r333__%.mag $(TOOL)
	$(BIROW) abstract $< --lef $@ --gds build/gds/birow_r333__$*.gds --run build/run/$*

build/lef/birow_r333_site.lef: $(TARGET) $(TOOL)
	$(BIROW) site $(TARGET) --out $@

build/spice/birow_r333__%.spice: cells/%/schematic.spice $(TOOL)
	$(BIROW) schematic $< --cell birow_r333__$* --out $@

# copy the built views over the committed ones, to be committed with the change that moved them
views: all
	mkdir -p source/mag lib/mag lib/lef lib/spice
	cp $(SOURCE_MAG) source/mag/
	cp $(TARGET_MAG) lib/mag/
	cp $(TARGET_LEF) lib/lef/
	cp $(TARGET_SPICE) lib/spice/

check: all
	$(VENV)/bin/pytest -q
	@echo "signoff/pending:"
	@cat signoff/pending
	signoff run signoff/birow.toml

clean:
	rm -rf build
