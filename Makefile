# ONECIM compute-in-memory column macro: build, benches and sign-off.
# Leaf cells are xschem schematics in cells/, netlisted into build/; the
# calibration logic is compiled for Icarus (d_cosim in the column benches).

SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
# the kit is fixed: the machine's environment may name another
PDK      := ihp-sg13g2
export PDK_ROOT PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIG   := signoff/onecim.toml
PYTHON   ?= python3
# the Python with the klayout module (layout script, layout rule script)
PYTHON_EXE ?= $(PYTHON)
export PYTHON_EXE

CELLS    := cim8t rwldrv precharge senseamp saedelay
NETLISTS := $(CELLS:%=build/%.spice)

# one evaluation (make mac): defaults as in the datasheet. make exports
# command-line variables to its recipes, and iverilog reads TEMP as its temp
# folder: none of these reaches a tool's environment.
COUNT  ?= 9
THRESH ?= 8
CORNER ?= ss
TEMP   ?= 100
VDD    ?= 1.08
unexport COUNT THRESH CORNER TEMP VDD

.PHONY: build netlists logic benches mac offset wake trim crossings test signoff pytest pydeps clean

build: netlists logic

netlists: $(NETLISTS)

# xschem needs $HOME/.xschem (CI starts with an empty HOME); undo_type memory
# lets several netlisters run at once.
build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build -N $*.spice $< >build/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; exit 1; }

logic: build/onecim_ctrl.vvp

build/onecim_ctrl.vvp: rtl/onecim_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# the whole-column decks are typed out by a script (committed with them)
benches:
	$(PYTHON) benches/gen_benches.py

# refuses a count or threshold out of range before any simulation; prints the
# bench's figures, then one line: decision, expected, PASS or FAIL (exit 1)
mac: build
	@$(PYTHON) tools/mac_result.py --check $(COUNT) $(THRESH)
	@signoff sim $(CONFIG) mac1 --corner $(CORNER) --at temp=$(TEMP) --at vdd=$(VDD) \
	  --at count=$(COUNT) --at thresh=$(THRESH) > build/mac.log 2>&1; \
	  status=$$?; $(PYTHON) tools/mac_result.py build/mac.log $$status

offset: build
	signoff sim $(CONFIG) offset --corner tt

wake: build
	signoff sim $(CONFIG) wake --corner tt

# every trim transition at the read level and thresholds 2, 8, 14 (CI checks
# the carries only); results recorded in doc/trim.md
TRIM_CORNER ?= tt
unexport TRIM_CORNER
trim: build
	signoff sim $(CONFIG) trim --corner $(TRIM_CORNER) --at full=1

# the Python packages the project imports, installed where missing
pydeps:
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pytest
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || \
	  $(PYTHON_EXE) -m pip install -q --disable-pip-version-check klayout

# the crossings of the specification's ranges, outside CI (about 140
# simulations, at most 8 at once); results recorded in doc/crossings.md
crossings: build
	tools/crossings.sh

pytest: pydeps
	$(PYTHON) -m pytest -q tests

signoff: build pex
	signoff run $(CONFIG)

# what CI runs
test: build pytest core signoff

clean:
	rm -rf build

# ---- the drawn core: precharge and sense amplifier ----
# layout/core.py draws both leaves with the kit's PCells into build/gds/ and
# the pictures layout/*.png; make core then signs them off (DRC, LVS, pex,
# the sense delay on the extracted pair, the planted layout fault).
KLAYOUT_KIT := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
CORE_CONFIG := signoff/core.toml
.PHONY: core core-layout

core-layout: build
	KLAYOUT_PATH=$(KLAYOUT_KIT) klayout -zz -r layout/core.py

core: core-layout
	signoff run $(CORE_CONFIG)

# the drawn leaves' netlists for the column benches: Magic's extraction
# (signoff extract) with each drawn device's units merged back into one
# device with m and the shorted dummies dropped (tools/pex_merge.py,
# doc/extraction.md)
DRAWN := precharge senseamp
.PHONY: pex
pex: core-layout
	@mkdir -p build/pex
	signoff extract $(CORE_CONFIG) $(DRAWN) --to build/extracted
	for c in $(DRAWN); do $(PYTHON) tools/pex_merge.py build/extracted/$$c.spice build/pex/$$c.spice || exit 1; done
