# =============================================================================
# Makefile: netlists, co-simulation library, the main read and the tests
# =============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := pixel row_drv row_load col_sink col_bias rows_load sh ota tgate strongarm
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS  := $(basename $(notdir $(wildcard layout/*.tcl)))
GDS      := $(LAYOUTS:%=build/layout/%.gds)
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS  := $(filter-out %.limits.toml signoff/dev_%,$(wildcard signoff/*.toml))

.PHONY: all build netlists layout pictures read test pytest review crossings mismatch clean

all: read

build: netlists cosim layout

netlists: $(NETLISTS)

# Leaf netlists
# xschem exits 0 on some failures, so the .subckt line is checked.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# Drawn cells
# Each script runs from the project root and writes build/layout/CELL.gds.
# Magic exits 0 when a script stops on an error, so the GDS is checked.
layout: $(GDS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { echo "layout of $* wrote no GDS, see build/layout/$*.log"; exit 1; }

# The tile places the built pixel and S/H.
build/layout/tile.gds: build/layout/pixel.gds build/layout/sh.gds

# Layout pictures for the README, committed
PYTHON_EXE ?= python3
pictures: layout
	$(PYTHON_EXE) layout/picture.py build/layout/pixel.gds layout/pixel.png
	$(PYTHON_EXE) layout/picture.py build/layout/sh.gds layout/sh.png 200
	$(PYTHON_EXE) layout/picture.py build/layout/tile.gds layout/tile.png 480

include rtl/rtl.mk
include model/model.mk
include flow/flow.mk
include doc/plots.mk

# Main job: one row read in both modes at tt
read: build
	signoff sim signoff/column.toml row --corner tt

# Tests
test: build
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== signoff/pending"; cat signoff/pending
	python3 -m pytest -q tests

pytest:
	python3 -m pytest -q tests

# Design-review runs, outside CI; doc/review.md records their figures
SIM := signoff sim signoff/column.toml
review: build
	bash benches/review/gmin_sweep.sh
	for c in tt ss_cold ff_hot; do $(SIM) chain_sh --corner $$c --schematic; $(SIM) front_read --corner $$c; done
	for c in tt ss_cold ff_hot; do $(SIM) front_dark --corner $$c --at temp=70; done
	$(SIM) front_hold --corner tt --at temp=70 --schematic
	$(SIM) row --corner ff_hot
	$(SIM) row --corner ff_hot --at skew_amp=1n
	$(SIM) row --corner ff_hot --at skew_s2az=1n
	$(SIM) cds_lin --corner tt --at nprecond=8
	$(SIM) motion --corner ff_hot --at extra=1 --samples 0
	$(SIM) flush_first --corner tt
	$(SIM) frozen_tran --corner tt
	for c in tt ss_cold ff_hot; do $(SIM) amp_settle --corner $$c; done

# Corner crossings and mismatch, outside CI; doc/review.md records their figures
crossings: build
	bash benches/review/crossings.sh

mismatch: build
	for c in tt ss_cold ff_hot; do signoff sim signoff/dev_mismatch.toml strongarm_offset --corner $$c; done

clean:
	rm -rf build
