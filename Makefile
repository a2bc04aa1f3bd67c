# ==============================================================================
# Makefile                     builds, simulates and signs off Rhoven
# ==============================================================================

PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
VENV       := build/venv
LEAVES     := bias ota1 int1_sc ota2 int2_sc comparator dacdrv clockgen
NETLISTS   := $(LEAVES:%=build/cells/%.spice)
DRAWN      := ota1 int1_sc
NEIGHBOURS := ota1 int1_sc bias clockgen dacdrv ota2 int2_sc
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON     := $(VENV)/bin/python
VIN        ?= 0

# The post scripts, the model and pytest run from the project's own venv, so
# that a fresh machine needs no Python packages of its own.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv cells layout pictures schematics plots sim tone rtl-check flow crossings test pytest signoff clean

all: cells layout

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------

venv: $(VENV)/bin/python

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check numpy scipy pytest

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------

cells: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells $<
	@test -s $@

# ------------------------------------------------------------------------------
# Layout of the drawn core
# ------------------------------------------------------------------------------

layout: $(DRAWN:%=build/layout/%.gds) build/int1/int1.gds \
        $(NEIGHBOURS:%=build/layout/schematic/%.spice)

pictures: $(DRAWN:%=doc/layout_%.png) doc/layout_int1.png

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.log 2>&1
	@test -s $@

# int1 reads the leaves' GDS, so it follows them
build/int1/int1.gds: layout/int1.tcl build/layout/ota1.gds build/layout/int1_sc.gds
	@mkdir -p build/int1
	cd build/int1 && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/int1.tcl > int1.log 2>&1
	@test -s $@

doc/layout_%.png: build/layout/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

doc/layout_int1.png: build/int1/int1.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# ------------------------------------------------------------------------------
# Schematic pictures, outside CI
# ------------------------------------------------------------------------------

# needs rsvg-convert (librsvg2-bin) and ImageMagick besides xschem
schematics: doc/schematic_ota1.png doc/schematic_int1_sc.png

doc/schematic_ota1.png doc/schematic_int1_sc.png &: cells/ota1.sch cells/int1_sc.sch doc/schematic_png.sh
	doc/schematic_png.sh

# The analog configurations include the schematic neighbours of a drawn cell,
# which they need as subcircuits, while xschem writes a leaf as a top-level
# deck with its .subckt line commented out.
build/layout/schematic/%.spice: build/cells/%.spice
	@mkdir -p $(@D)
	awk '/^\*\*\.subckt/ { sub(/^\*\*/, ""); head = 1; print; next } \
	     head && /^\*\+/ { sub(/^\*/, ""); print; next } \
	     { head = 0 } \
	     /^\*\*\.ends/ { print ".ends"; next } \
	     /^\.end$$/ { next } \
	     { print }' $< > $@

# ------------------------------------------------------------------------------
# Datasheet curves, outside CI
# ------------------------------------------------------------------------------

# each curve comes from the first run folder that holds its bench
PLOT_RUNS ?= build/signoff/rhoven/spec

plots: venv
	$(VENV)/bin/pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py $(PLOT_RUNS)

# ------------------------------------------------------------------------------
# sinc3 decimator
# ------------------------------------------------------------------------------

rtl-check: venv
	signoff sim signoff/rhoven.toml decimator_bench --corner tt --out build/rtl

# about 4 minutes on 2 cores
flow: venv
	signoff sim signoff/rhoven.toml decimator_flow --corner tt --out build/flow

# ------------------------------------------------------------------------------
# Whole modulator at typical
# ------------------------------------------------------------------------------

# signoff/sim/mod_dc.toml holds no rows, so that any input within the range can be run
sim: venv cells layout
	@echo "mod_dc at tt, vin = $(VIN) V: supply ramp and 512 samples, about 16 minutes on an idle machine"
	@echo "deck and log in build/sim/spec/mod_dc/, figures at the end"
	signoff sim signoff/sim/mod_dc.toml mod_dc --corner tt --at vin=$(VIN) --out build/sim -j 1

# model beside the transistors on a tone at one corner (CORNER = tt, ss_cold or ff_hot),
# LEVEL in dBFS, FREQ in Hz (moved to the nearest bin), SAMPLES long, CHOP = 0 holds the chopper
CORNER ?= tt
LEVEL ?= -6
FREQ ?= 375
SAMPLES ?= 2048
CHOP ?= 1
TONE_RUN = build/tone/$(CORNER)_$(SAMPLES)_$(LEVEL)dB_$(FREQ)Hz_chop$(CHOP)

tone: venv cells layout
	@echo "tone at $(CORNER): $(SAMPLES) samples on transistors and the model, about 33 core-minutes for 2048 and 64 for 4096 at ff_hot"
	signoff sim signoff/sim/mod_tone.toml tone --corner $(CORNER) --at level=$(LEVEL) --at freq=$(FREQ) \
		--at samples=$(SAMPLES) --at chop=$(CHOP) --out $(TONE_RUN) -j 1

# ------------------------------------------------------------------------------
# Crossings outside CI
# ------------------------------------------------------------------------------

crossings: venv cells layout
	signoff run signoff/sweeps/crossings.toml --out build/crossings -j $$(nproc)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q

signoff: venv cells layout
	@set -e; for config in $(CONFIGS); do signoff run $$config -j $$(nproc); done
	@echo "---- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build/cells build/layout build/int1 build/signoff build/sim build/tone build/rtl build/flow build/crossings
