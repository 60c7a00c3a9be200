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

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export TIMEFORMAT := stage time: %R s wall, %U s user, %S s system

.PHONY: all venv cells lef latchup extract lib interpolation interpolation-check ties ties-check views datasheets pictures test pytest signoff pending clean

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

# Our latch-up rules (rules/latchup.drc) on every cell, with the template's numbers as -rd options
latchup: $(GDS) build/latchup/template.rd
	@passed=0; cells=0; for cell in $(foreach cell,$(CELLS),corvane_$(cell)); do \
	    cells=$$((cells + 1)); \
	    klayout -b -r rules/latchup.drc -rd input=build/gds/$$cell.gds -rd report=build/latchup/$$cell.lyrdb \
	        $$(cat build/latchup/template.rd) && passed=$$((passed + 1)); \
	done; echo "latchup: $$passed of $$cells cells pass LU1 to LU6"; test $$passed -eq $$cells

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
	time $(MAKE) --no-print-directory latchup
	time $(MAKE) --no-print-directory extract
	time $(MAKE) --no-print-directory lib
	time $(MAKE) --no-print-directory interpolation-check
	time $(MAKE) --no-print-directory ties-check
	time $(MAKE) --no-print-directory pytest
	time $(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

pytest: | venv
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/corvane.toml

pending:
	@echo "--- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
