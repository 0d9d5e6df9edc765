# ignis-carry build

PYTHON ?= .venv/bin/python
CELLS := $(shell $(PYTHON) -c 'from ignis_carry.cells import DRAWN; print(*DRAWN)')
CORNERS := typ_1p20V_25C slow_1p08V_125C

GDS := $(patsubst %,build/gds/%.gds,$(CELLS))
LEFS := $(patsubst %,build/views/lef/%.lef,$(CELLS))
NETLISTS := $(patsubst %,build/extracted/%.spice,$(CELLS))
LIBS := $(patsubst %,build/views/lib/ignis_carry_%.lib,$(CORNERS))
MODELS := $(patsubst %,build/views/verilog/%.v,$(CELLS))
STAGE = $(PYTHON) -m ignis_carry.stage

.PHONY: all layout lef extract lib verilog views mac spec lclayout views-commit kit-anchor upset-report upset-window study test pytest signoff clean

all: views kit-anchor mac

.SECONDEXPANSION:

include block/mac/Makefile.inc

# Layout by the klayout.db route, then the finishing pass
layout: $(GDS)
build/gds/%.gds: cells/$$*/$$*.cdl cells/$$*/$$*.toml ignis_carry/layout/draw.py ignis_carry/layout/finish.py
	@mkdir -p build/gds build/layout
	$(PYTHON) -m ignis_carry.layout.draw $* --out $@ --record build/layout/$*.json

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
		--lef-dir build/views/lef --out $@ $(CELLS)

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
	$(STAGE) layout -- $(MAKE) --no-print-directory layout
	$(STAGE) views -- $(MAKE) --no-print-directory views kit-anchor
	$(STAGE) block -- $(MAKE) --no-print-directory mac
	$(STAGE) pytest -- $(PYTHON) -m pytest -q
	$(STAGE) signoff -- signoff run signoff/ignis.toml
	$(PYTHON) -m ignis_carry.stage --report build/ci_budget.md
	@echo "--- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
