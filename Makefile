PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

VENV := .venv
PY := $(VENV)/bin/python
CELLS := $(shell sed -n 's/^\[\([a-z0-9_]*\)\]$$/\1/p' design/devices.toml)
SOURCES := $(wildcard laburnum_gm/*.py laburnum_gm/cells/*.py) $(wildcard design/*.toml)

# xschem exits 0 without a netlist when its HOME has no .xschem, or when many start at once
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory'

.PHONY: all venv gds schematics netlists test clean models

all: gds schematics netlists

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e .
	touch $@

# LAYOUT
gds: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: $(SOURCES) $(VENV)/.installed
	$(PY) -m laburnum_gm.build $* --out build/gds

# SCHEMATICS AND NETLISTS
schematics: $(CELLS:%=build/xschem/%.sch)

build/xschem/%.sch: $(SOURCES) $(VENV)/.installed
	$(PY) -m laburnum_gm.schematic $* --out build/xschem

netlists: $(CELLS:%=build/spice/%.spice)

build/spice/%.spice: build/xschem/%.sch xschem/xschemrc | $(HOME)/.xschem
	@mkdir -p build/spice
	rm -f $@
	$(XSCHEM) -o build/spice -N $*.spice $<
	grep -q '^\.subckt $* ' $@

$(HOME)/.xschem:
	mkdir -p $@

# TESTS AND SIGN-OFF
test: all
	$(PY) -m pytest -q
	signoff run signoff/vdta.toml

clean:
	rm -rf build

# SIZING STUDY
models: build/models/tt_27.spice

build/models/tt_27.spice: studies/models.toml build/spice/dtmos_pfet_w5_l2.spice laburnum_gm/models.py laburnum_gm/spice.py
	rm -rf build/models
	signoff sim studies/models.toml header --schematic
	test -f $@

# SIZING
.PHONY: sizing
sizing: $(VENV)/.installed
	$(PY) -m laburnum_gm.sizing

# MONTE CARLO
SEED ?= 1
SAMPLES ?= 300

# The headers are made only when missing, because a rebuild deletes build/models under any study that runs.
.PHONY: mc
mc: $(VENV)/.installed $(if $(wildcard build/models/tt_27.spice),,build/models/tt_27.spice)
	$(PY) -m laburnum_gm.montecarlo --seed $(SEED) --samples $(SAMPLES)
