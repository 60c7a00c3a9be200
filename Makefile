# Corvane library build

PYTHON := .venv/bin/python
CELLS := inv_2 buf_8 a21oi_1 tiehi tielo tap
TIES := tiehi tielo
GDS := $(foreach cell,$(CELLS),build/gds/corvane_$(cell).gds)
LEF := $(foreach cell,$(CELLS),build/lef/corvane_$(cell).lef) build/lef/corvane_site.lef
LIBRARY := corvane/__init__.py corvane/template.py corvane/devices.py corvane/draw.py corvane/tie_layout.py tech/template.toml
EXTRACTED := $(foreach cell,$(CELLS),build/extracted/corvane_$(cell).spice)
CORNERS := tt_1p20V_25C ss_1p08V_125C
LIB := $(foreach corner,$(CORNERS),build/lib/corvane_$(corner).lib)
VERILOG := $(foreach cell,$(CELLS),cells/$(cell)/corvane_$(cell).v)
DATASHEETS := doc/cells
CHAR := $(wildcard corvane/char/*.py) corvane/cells.py $(foreach cell,$(CELLS),cells/$(cell)/corvane_$(cell).toml)
PLATFORM := build/platform/corvane
BLOCK := build/block
BLOCK_RESULTS := $(BLOCK)/results/corvane/block/base
BLOCK_LOGS := $(BLOCK)/logs/corvane/block/base
BLOCK_GDS := $(BLOCK_RESULTS)/6_final.gds
BLOCK_SOURCES := block/config.mk block/corvane_block.v block/constraint.sdc block/pre_floorplan.tcl block/report.tcl

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
export TIMEFORMAT := stage time: %R s wall, %U s user, %S s system

.PHONY: all venv cells lef platform block block-timing netlist equivalence latchup extract lib interpolation interpolation-check ties ties-check views datasheets pictures test pytest signoff pending clean

# Every view of every drawn cell under build/: GDS, LEF, extracted netlists and Liberty at the CI corners
all: cells lef extract lib

venv: .venv/installed

.venv/installed: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Build each cell from its layout script
cells: $(GDS)

define cell_rule
build/gds/corvane_$(1).gds: cells/$(1)/corvane_$(1).py $$(LIBRARY) | venv
	$$(PYTHON) $$<
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rule,$(cell))))

# Write the LEF abstracts under build/; `make views` copies them to lef/ for a commit
lef: $(LEF)

$(LEF) &: $(GDS) corvane/lef.py cells/*/*.cdl | venv
	$(PYTHON) corvane/lef.py --out build/lef --site $(CELLS)

# Write the ORFS platform of our cells from the template and the committed LEF and Liberty
platform: $(PLATFORM)/config.mk

$(PLATFORM)/config.mk: corvane/platform.py $(GDS) $(wildcard lef/*.lef) $(wildcard lib/*.lib) $(wildcard cells/*/*.cdl) tech/template.toml | venv
	$(PYTHON) corvane/platform.py --out $(PLATFORM) $(CELLS)

# Place and route the central block, always from an empty work folder, because the flow
# does not rerun a step whose hook file changed
block: $(BLOCK_GDS)

$(BLOCK_GDS): $(PLATFORM)/config.mk $(BLOCK_SOURCES)
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)
	env -u MAKEFLAGS -u MFLAGS $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK) > $(BLOCK)/flow.out 2>&1 \
	    || { tail -40 $(BLOCK)/flow.out; echo "block: the flow failed, log in $(BLOCK)/flow.out"; exit 1; }
	@set -o pipefail; BLOCK_ODB=$(BLOCK_RESULTS)/6_final.odb openroad -no_init -no_splash -exit block/report.tcl 2>&1 | grep '^block: '
	@echo "block: flow steps (wall s, user s, system s)"
	@for log in $(BLOCK_LOGS)/*.log; do \
	    sed -n 's/^Elapsed time: \([0-9:.]*\).*user \([0-9.]*\) sys \([0-9.]*\).*/\1 \2 \3/p' $$log | tail -1 \
	        | awk -v step=$$(basename $$log .log) '{ n = split($$1, part, ":"); wall = 0; \
	            for (k = 1; k <= n; k++) wall = wall * 60 + part[k]; printf "  %-24s %8.2f %8.2f %8.2f\n", step, wall, $$2, $$3 }'; \
	done

# Time the routed block at both CI corners with OpenSTA on our Liberty, and check each corner's
# worst path against the Liberty tables
block-timing: $(BLOCK_GDS) | venv
	$(PYTHON) -m block.timing time --results $(BLOCK_RESULTS) --liberty-dir lib \
	    --orfs $(BLOCK_LOGS)/6_report.json --out $(BLOCK)/timing

# Regenerate the block's structural netlist, and prove it equal to the behavioural RTL
netlist: | venv
	$(PYTHON) block/netlist.py

equivalence: | venv
	$(PYTHON) block/equivalence.py

# Our latch-up rules (rules/latchup.drc) on every cell and on the routed block, with the template's
# numbers as -rd options. The cells run first, so that a cell's verdict stands even when the block
# cannot be built.
latchup: $(GDS) build/latchup/template.rd
	@passed=0; layouts=0; for cell in $(foreach cell,$(CELLS),corvane_$(cell)); do \
	    layouts=$$((layouts + 1)); \
	    klayout -b -r rules/latchup.drc -rd input=build/gds/$$cell.gds -rd report=build/latchup/$$cell.lyrdb \
	        $$(cat build/latchup/template.rd) && passed=$$((passed + 1)); \
	done; \
	layouts=$$((layouts + 1)); \
	$(MAKE) --no-print-directory block && \
	    klayout -b -r rules/latchup.drc -rd input=$(BLOCK_GDS) -rd topcell=corvane_block -rd block=1 \
	        -rd report=build/latchup/corvane_block.lyrdb $$(cat build/latchup/template.rd) && passed=$$((passed + 1)); \
	echo "latchup: $$passed of $$layouts layouts (cells and block) pass LU1 to LU6"; test $$passed -eq $$layouts

build/latchup/template.rd: tech/template.toml corvane/template.py | venv
	mkdir -p build/latchup
	$(PYTHON) -m corvane.template rd > $@.tmp
	mv $@.tmp $@

# Extract every cell with signoff, the only netlist that is characterised
extract: $(EXTRACTED)

$(EXTRACTED) &: $(GDS) $(wildcard cells/*/*.cdl)
	signoff extract signoff/corvane.toml $(foreach cell,$(CELLS),corvane_$(cell))

# Characterise at the CI corners into build/lib
lib: $(LIB)

$(LIB) &: $(EXTRACTED) $(LEF) $(CHAR) signoff/corvane_corners.limits.toml | venv
	$(PYTHON) -m corvane.char $(foreach corner,$(CORNERS),--corner $(corner)) $(CELLS)

# Simulate the centre of every table cell at the CI corners and write the committed report
interpolation: $(LIB) | venv
	$(PYTHON) -m corvane.char.interpolation $(foreach corner,$(CORNERS),--corner $(corner)) --report doc/interpolation.md $(CELLS)

# Fail when the committed report no longer matches the netlists, index or characteriser
interpolation-check: $(EXTRACTED) $(LEF) | venv
	$(PYTHON) -m corvane.char.interpolation $(foreach corner,$(CORNERS),--corner $(corner)) --check doc/interpolation.md $(CELLS)

# Measure the tie cells' output resistance at the CI corners, by a DC bench and an AC simulation that must agree
ties: $(EXTRACTED) | venv
	$(PYTHON) -m corvane.char.tie_drive $(foreach corner,$(CORNERS),--corner $(corner)) --report doc/cells/tie_drive.toml $(TIES)

# Fail when the committed tie drive report no longer matches the netlists
ties-check: $(EXTRACTED) | venv
	$(PYTHON) -m corvane.char.tie_drive $(foreach corner,$(CORNERS),--corner $(corner)) --check doc/cells/tie_drive.toml $(TIES)

# Copy the built LEF and Liberty for a commit, then regenerate specify delays and datasheets from them
views: lef lib
	cp build/lef/*.lef lef/
	cp $(LIB) lib/
	$(MAKE) --no-print-directory datasheets

datasheets: | venv
	$(PYTHON) corvane/verilog.py --typical lib/corvane_tt_1p20V_25C.lib --corner lib/corvane_ss_1p08V_125C.lib $(VERILOG)
	$(PYTHON) corvane/datasheet.py --out $(DATASHEETS) $(CELLS)

pictures: cells | venv
	$(foreach cell,$(CELLS),$(PYTHON) corvane/picture.py build/gds/corvane_$(cell).gds doc/cells/corvane_$(cell).png;)

# What CI runs, each stage timed
test: | venv
	time $(MAKE) --no-print-directory cells lef
	time $(MAKE) --no-print-directory equivalence
	time $(MAKE) --no-print-directory block
	time $(MAKE) --no-print-directory latchup
	time $(MAKE) --no-print-directory extract
	time $(MAKE) --no-print-directory lib
	time $(MAKE) --no-print-directory interpolation-check
	time $(MAKE) --no-print-directory ties-check
	time $(MAKE) --no-print-directory block-timing
	time $(MAKE) --no-print-directory pytest
	time $(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

pytest: | venv
	$(PYTHON) -m pytest -q tests

signoff: all block
	signoff run signoff/corvane.toml

pending:
	@echo "--- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
