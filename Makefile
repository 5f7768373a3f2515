PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

VENV := .venv
PY := $(VENV)/bin/python
CELLS := $(shell sed -n 's/^\[\([a-z0-9_]*\)\]$$/\1/p' design/devices.toml) input_pair nmos_mirror ota_sources dtmos_nfet vdta
VDTA_PARTS := input_pair nmos_mirror ota_sources
# schematics only, until the bias layout
BIAS_PARTS := bias_reference bias_resistor bias_amplifier bias_startup bias_tree bias_compensation \
              bias_ground_sense bias_tail_clamp bias_pair_clamp bias_centre bias_ground_buffer bias_ground \
              bias_vb_replica bias_vb_tail_amplifier bias_vb_output_amplifier bias_vb
BIAS_CELLS := $(BIAS_PARTS) vdta_bias
# the core on its own bias block, a schematic until the bias layout
TOP_CELLS := vdta_top
SOURCES := $(wildcard laburnum_gm/*.py laburnum_gm/cells/*.py) $(wildcard design/*.toml)

# xschem exits 0 without a netlist when its HOME has no .xschem, or when many start at once
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory'

.PHONY: all venv gds schematics netlists benches floorplan test clean models
.DELETE_ON_ERROR:

all: gds schematics netlists benches floorplan

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -e .
	touch $@

# LAYOUT
gds: $(CELLS:%=build/gds/%.gds)

# a cell that fails to draw leaves no GDS from an earlier build behind
build/gds/%.gds: $(SOURCES) $(VENV)/.installed
	rm -f $@
	$(PY) -m laburnum_gm.build $* --out build/gds

# SCHEMATICS AND NETLISTS
schematics: $(CELLS:%=build/xschem/%.sch) $(BIAS_CELLS:%=build/xschem/%.sch) $(TOP_CELLS:%=build/xschem/%.sch)

build/xschem/%.sch: $(SOURCES) $(VENV)/.installed
	$(PY) -m laburnum_gm.schematic $* --out build/xschem

netlists: $(CELLS:%=build/spice/%.spice) $(BIAS_CELLS:%=build/spice/%.spice) $(TOP_CELLS:%=build/spice/%.spice) \
          build/spice/vdta.devices

build/spice/%.spice: build/xschem/%.sch xschem/xschemrc | $(HOME)/.xschem
	@mkdir -p build/spice
	rm -f $@
	$(XSCHEM) -o build/spice -N $*.spice $<
	grep -q '^\.subckt $* ' $@

$(HOME)/.xschem:
	mkdir -p $@

build/spice/vdta.spice: $(VDTA_PARTS:%=build/xschem/%.sch)
build/spice/vdta_bias.spice: $(BIAS_PARTS:%=build/xschem/%.sch)
build/spice/vdta_top.spice: $(VDTA_PARTS:%=build/xschem/%.sch) build/xschem/vdta.sch $(BIAS_CELLS:%=build/xschem/%.sch)

# DEVICE TABLE OF THE CORE
build/spice/vdta.devices: build/spice/vdta.spice
	$(PY) -m laburnum_gm.netlist $< > $@

# BENCH REPLICAS
benches: build/benches/replica_ota.spice

build/benches/replica_ota.spice: $(SOURCES) $(VENV)/.installed
	$(PY) -m laburnum_gm.spice --out $@

# FLOORPLAN OF THE CORE
floorplan: build/floorplan/vdta.csv

build/floorplan/vdta.csv: $(VDTA_PARTS:%=build/gds/%.gds) signoff/vdta.limits.toml
	$(PY) -m laburnum_gm.floorplan --gds build/gds --out $@

# LAYOUT CHECK
# Every cell that draws is checked even when another does not, and the check fails on the
# cell whose GDS is missing.
.PHONY: check-layout
check-layout: netlists
	-$(MAKE) -k gds
	$(PY) -m laburnum_gm.layout_check $(CELLS)

# TESTS AND SIGN-OFF
test: all models check-layout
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

# WINDOW STUDY
JOBS ?= 4
# The headers are made only when missing, because a rebuild deletes build/models under any study that runs.
MODELS_IF_MISSING := $(if $(wildcard build/models/tt_27.spice),,build/models/tt_27.spice)
WINDOW_ATTEMPTS := $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' studies/window/attempts.toml)
WINDOW_TABLES := $(foreach view,ota core core_resistor,build/window/design_$(view)/table.csv)
WINDOW_INPUTS := design/vdta.toml design/bias.toml laburnum_gm/window.py laburnum_gm/spice.py laburnum_gm/sizing.py $(VENV)/.installed $(MODELS_IF_MISSING)

.PHONY: window window-attempts
window: $(WINDOW_TABLES)

build/window/design_ota/table.csv: $(WINDOW_INPUTS)
	$(PY) -m laburnum_gm.window --jobs $(JOBS) > /dev/null

build/window/design_core/table.csv: $(WINDOW_INPUTS)
	$(PY) -m laburnum_gm.window --core --jobs $(JOBS) > /dev/null

build/window/design_core_resistor/table.csv: $(WINDOW_INPUTS)
	$(PY) -m laburnum_gm.window --core --resistor --jobs $(JOBS) > /dev/null

window-attempts: $(VENV)/.installed $(MODELS_IF_MISSING)
	for attempt in $(WINDOW_ATTEMPTS); do $(PY) -m laburnum_gm.window --attempt $$attempt --jobs $(JOBS) > /dev/null || exit 1; done

# BIAS AT THE RESISTOR SECTIONS
.PHONY: bias-sections
bias-sections: netlists
	signoff sim studies/bias_sections/sections.toml bias --schematic

# MONTE CARLO
SEED ?= 1
SAMPLES ?= 300

.PHONY: mc
mc: $(VENV)/.installed $(MODELS_IF_MISSING) build/window/design_core/table.csv
	$(PY) -m laburnum_gm.montecarlo --seed $(SEED) --samples $(SAMPLES) --jobs $(JOBS)

# The same with vb1 to vb4 from replica circuits that draw their own mismatch
.PHONY: mc-replicas
mc-replicas: $(VENV)/.installed $(MODELS_IF_MISSING) build/window/design_core/table.csv
	$(PY) -m laburnum_gm.montecarlo --seed $(SEED) --samples $(SAMPLES) --jobs $(JOBS) --replicas --out build/mc_replicas
