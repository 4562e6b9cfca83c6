# =============================================================================
# Makefile: netlists, co-simulation library, the main read and the tests
# =============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := pixel row_drv row_load col_sink col_bias bias_ref rows_load sh ota tgate strongarm
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS  := $(basename $(notdir $(wildcard layout/*.tcl)))
GDS      := $(LAYOUTS:%=build/layout/%.gds)
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS  := $(filter-out %.limits.toml signoff/dev_%,$(wildcard signoff/*.toml))

.PHONY: all build venv netlists layout pictures read test pytest review crossings mismatch clean
.PHONY: slice-full slice-fpn clock-sweep

all: read

build: netlists cosim layout venv

# Python
# The pinned packages go into a virtual environment under build/, since a
# distribution's own Python refuses pip outside one. Every recipe, and every
# script that signoff starts from one, finds python3 there first.
VENV      := build/venv
BASE_PATH := $(PATH)
export PATH := $(CURDIR)/$(VENV)/bin:$(BASE_PATH)

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	@rm -rf $(VENV)
	PATH="$(BASE_PATH)" python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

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

pytest: venv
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

# The slice's long runs, outside CI; doc/review.md records their figures
# The corners run side by side, one folder each.
SLICE_CORNERS := tt ss_cold ff_hot
FPN_SAMPLES   ?= 4
slice-full: build
	@mkdir -p build/slice
	for c in $(SLICE_CORNERS); do \
	  signoff sim signoff/slice.toml slice_full --corner $$c --out build/slice/full_$$c > build/slice/full_$$c.log 2>&1 & \
	done; wait
	grep -h -E "^slice_full|errors|settle_us|victim" build/slice/full_*.log

slice-fpn: build
	@mkdir -p build/slice
	signoff sim signoff/slice.toml slice_fpn --corner tt --samples $(FPN_SAMPLES) --out build/slice/fpn > build/slice/fpn.log 2>&1
	grep -h -E "fpn_|offset_mean" build/slice/fpn.log

# The row bench at sequencer clocks from 40 to 60 MHz
CLOCKS := 40e6 45e6 50e6 55e6 60e6
clock-sweep: build
	@mkdir -p build/clock
	for f in $(CLOCKS); do for c in $(SLICE_CORNERS); do \
	  signoff sim signoff/column.toml row --corner $$c --at fclk=$$f --out build/clock/row_$${c}_$$f > build/clock/row_$${c}_$$f.log 2>&1 & \
	done; wait; done
	grep -H -E "errors|vout_hold" build/clock/*.log

clean:
	rm -rf build
