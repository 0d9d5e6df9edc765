# ignis-carry build

SYSTEM_PYTHON ?= python3
VENV := .venv
PYTHON ?= $(VENV)/bin/python
CELL_LIST ?= build/cells.mk
CORNERS := typ_1p20V_25C slow_1p08V_125C
.DEFAULT_GOAL := all

# Python environment, made once from pyproject.toml
$(VENV)/installed: pyproject.toml
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

# Drawn cell list, which make remakes and reads before any other target.
# A Python that fails or prints no cell stops make here, because every rule below is made per cell.
$(CELL_LIST): ignis_carry/cells.py $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/installed)
	@mkdir -p $(@D)
	@$(PYTHON) -m ignis_carry.cells > $@.tmp || \
		{ rm -f $@.tmp; echo "make: cannot read the drawn cell list with $(PYTHON)" >&2; exit 1; }
	@grep -Eq '^CELLS := [a-z]' $@.tmp || \
		{ rm -f $@.tmp; echo "make: $(PYTHON) gave an empty drawn cell list" >&2; exit 1; }
	@mv $@.tmp $@

ifneq ($(MAKECMDGOALS),clean)
include $(CELL_LIST)
ifneq ($(wildcard $(CELL_LIST)),)
ifeq ($(strip $(CELLS)),)
$(error $(CELL_LIST) names no cell; remove it and run make again)
endif
endif
endif

GDS := $(patsubst %,build/gds/%.gds,$(CELLS))
LEFS := $(patsubst %,build/views/lef/%.lef,$(CELLS))
NETLISTS := $(patsubst %,build/extracted/%.spice,$(CELLS))
LIBS := $(patsubst %,build/views/lib/ignis_carry_%.lib,$(CORNERS))
MODELS := $(patsubst %,build/views/verilog/%.v,$(CELLS))
STAGE = $(PYTHON) -m ignis_carry.stage

.PHONY: all venv cells layout row-facts lef extract lib verilog views mac spec lclayout views-commit kit-anchor upset-report upset-window study test pytest signoff clean

all: views kit-anchor mac

venv: $(VENV)/installed

cells:
	@echo $(CELLS)

.SECONDEXPANSION:

include block/mac/Makefile.inc

# Layout by the klayout.db route, then the finishing pass
layout: $(GDS)
build/gds/%.gds: cells/$$*/$$*.cdl cells/$$*/$$*.toml ignis_carry/layout/draw.py ignis_carry/layout/place.py ignis_carry/layout/route.py ignis_carry/layout/finish.py
	@mkdir -p build/gds build/layout
	$(PYTHON) -m ignis_carry.layout.draw $* --out $@ --record build/layout/$*.json

# Row facts of every drawn cell against the kit facts in doc/spec.rst
row-facts: $(GDS)
	@for cell in $(CELLS); do $(PYTHON) -m ignis_carry.row_facts $$cell --gate || exit 1; done

# LEF abstracts from the finished layout
lef: $(LEFS)
build/views/lef/%.lef: build/gds/%.gds ignis_carry/lef.py
	@mkdir -p build/views/lef
	$(PYTHON) -m ignis_carry.lef --gds $< --cell $* --out $@ --report

# Extracted netlists from the sign-off command
extract: $(NETLISTS)
build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl
	signoff extract signoff/ignis.toml $*

# Liberty, one library a corner
lib: $(LIBS)
build/views/lib/ignis_carry_%.lib: $(NETLISTS) $(LEFS) ignis_carry/characterise/*.py ignis_carry/liberty.py
	@mkdir -p build/views/lib
	$(PYTHON) -m ignis_carry.characterise --corner $* --netlist-dir build/extracted \
		--lef-dir build/views/lef --out $@ --record build/views/lib/ignis_carry_$*.json $(CELLS)

# Verilog models with specify delays from the typical Liberty
verilog: $(MODELS)
$(MODELS) &: $(LIBS) ignis_carry/verilog.py
	@mkdir -p build/views/verilog
	$(PYTHON) -m ignis_carry.verilog --lib-dir build/views/lib --typical typ_1p20V_25C \
		--out-dir build/views/verilog $(CELLS)

views: lef lib verilog

# The kit's sg13g2_xor2_1, drawn by the kit and extracted as the library is,
# for the upset bench's qcrit_vs_kit (build/kit only, never committed)
KIT_ANCHOR := build/kit/sg13g2_xor2_1.spice
kit-anchor: $(KIT_ANCHOR)
build/kit/%.spice: signoff/kit.toml ignis_carry/upset/kit_cell.py
	$(PYTHON) -m ignis_carry.upset.kit_cell $* --out build/kit/$*.gds
	signoff extract signoff/kit.toml $*
	mv build/extracted/$*.spice $@

# The per-node critical-charge report from the upset benches' last run, with
# the decision times of ig_cmp42_1's schematic from make upset-window
upset-report:
	$(PYTHON) -m ignis_carry.upset.report --out doc/reports/upset.md --schematic ig_cmp42_1 $(CELLS)

# The upset bench on ig_cmp42_1's schematic at the sizing study's chosen point
# (doc/reports/sizing_study.md), for the window's decision times
CMP42_POINT := f1_n0.74_sum2
upset-window:
	$(PYTHON) -m ignis_carry.study.window ig_cmp42_1 --point $(CMP42_POINT)

# Pre-layout sizing study of the central cells on their schematics, with the
# extracted drawn cells for the extraction margin (not part of make test)
study: $(NETLISTS) $(KIT_ANCHOR)
	$(PYTHON) -m ignis_carry.study

# The routed block and its gate-level run
mac: views mac-sim-rtl build/mac/6_final.odb mac-sim-gate
build/mac/6_final.odb build/mac/6_final.gds build/mac/6_final.v &: block/mac/mac12.v block/mac/config.mk block/mac/constraint.sdc $(LEFS) $(GDS) $(LIBS)
	$(MAKE) mac-pnr

# Kit facts into doc/spec.rst
spec:
	$(PYTHON) -m ignis_carry.spec

# The lclayout attempt on each cell, and the report of which route made it
lclayout: $(GDS)
	$(PYTHON) -m ignis_carry.layout.lclayout_run $(CELLS)
	$(PYTHON) -m ignis_carry.layout.routes --output doc/reports/layout_routes.md $(CELLS)

# Copy the built views over the committed ones
views-commit: views
	mkdir -p lef lib verilog
	cp build/views/lef/*.lef lef/
	cp build/views/lib/*.lib lib/
	cp build/views/verilog/*.v verilog/

pytest:
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/ignis.toml

test:
	$(STAGE) layout -- $(MAKE) --no-print-directory layout row-facts
	$(STAGE) views -- $(MAKE) --no-print-directory views kit-anchor
	$(STAGE) block -- $(MAKE) --no-print-directory mac
	$(STAGE) pytest -- $(PYTHON) -m pytest -q
	$(STAGE) signoff -- signoff run signoff/ignis.toml
	$(PYTHON) -m ignis_carry.stage --report build/ci_budget.md
	@echo "--- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
