# ==============================================================================
# Makefile                     builds, simulates and signs off Rhoven
# ==============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES   := bias ota1 int1_sc ota2 int2_sc comparator dacdrv clockgen
NETLISTS := $(LEAVES:%=build/cells/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON   ?= python3
VIN      ?= 0

.PHONY: all cells sim test pytest signoff clean

all: cells

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------

cells: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells $<
	@test -s $@

# ------------------------------------------------------------------------------
# Whole modulator at typical
# ------------------------------------------------------------------------------

sim: cells
	signoff sim signoff/rhoven.toml mod_dc --corner tt --at vin=$(VIN) --out build/sim -j 1

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff: cells
	@set -e; for config in $(CONFIGS); do signoff run $$config -j $$(nproc); done
	@echo "---- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build/cells build/signoff build/sim
