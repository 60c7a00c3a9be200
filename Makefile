# Corvane library build

PYTHON := .venv/bin/python
CELLS := inv_2 tap
GDS := $(foreach cell,$(CELLS),build/gds/corvane_$(cell).gds)
LEF := $(foreach cell,$(CELLS),build/lef/corvane_$(cell).lef) build/lef/corvane_site.lef
LIBRARY := corvane/__init__.py corvane/template.py corvane/devices.py corvane/draw.py tech/template.toml

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export TIMEFORMAT := stage time: %R s wall, %U s user, %S s system

.PHONY: all venv cells lef views pictures test pytest signoff pending clean

all: cells lef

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

views: lef
	cp build/lef/*.lef lef/

pictures: cells | venv
	$(PYTHON) corvane/picture.py build/gds/corvane_inv_2.gds doc/cells/corvane_inv_2.png

# What CI runs, each stage timed
test: | venv
	time $(MAKE) --no-print-directory all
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
