PYTHON ?= python3.11
VENV := .venv
VENV_PYTHON := $(VENV)/bin/python
CONFIG := signoff/quench_frontend.toml
CELLS := anode_stage discriminator level_shifter holdoff_timer bias control quench_frontend
DRAWN := anode_stage

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
TABLES := build/tables/manifest.json
DESIGN := design/quench_frontend.yaml
SIZED := build/size/quench_frontend.yaml

.PHONY: all setup tables check-tables check-sleep check-noise doc-tables size design predict netlist cells layout signoff test clean

all: check-tables check-sleep check-noise signoff

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

tables: $(TABLES)

$(TABLES): design/devices.yaml templates/tables.sp.j2 kotsa/tables.py kotsa/spice.py $(VENV)/.installed
	$(VENV_PYTHON) -m kotsa tables build/tables

check-tables: $(TABLES)
	$(VENV_PYTHON) -m kotsa check-tables

# reads the committed netlists in cells/, which sign-off simulates
check-sleep: $(VENV)/.installed
	$(VENV_PYTHON) -m kotsa check-sleep

check-noise: $(VENV)/.installed
	$(VENV_PYTHON) -m kotsa check-noise

# rewrites doc/device_tables.md and its plots from the tables
doc-tables: $(TABLES)
	$(VENV_PYTHON) -m kotsa doc-tables doc

# the search always runs, so that CI holds its result against the committed design point
size: $(TABLES)
	$(VENV_PYTHON) -m kotsa size $(SIZED)

# copies the sizer's design point over the committed one; sign-off's rebuilt check holds them equal
design: size
	cp $(SIZED) $(DESIGN)

predict: $(TABLES)
	$(VENV_PYTHON) -m kotsa predict $(DESIGN)

netlist: $(NETLISTS)

build/netlist/%.spice: $(DESIGN) templates/%.spice.j2 templates/device.j2 kotsa/netlist.py $(VENV)/.installed
	$(VENV_PYTHON) -m kotsa netlist $(DESIGN) $@ --cell $*

# copies fresh renders over the committed netlists; sign-off's rebuilt check holds them equal
cells: $(NETLISTS)
	cp $(NETLISTS) cells/

layout: $(LAYOUTS)

build/gds/%.gds: $(DESIGN) $(wildcard kotsa/layout/*.py) $(VENV)/.installed
	$(VENV_PYTHON) -m kotsa layout $(DESIGN) $@ --cell $*

signoff: size netlist layout
	signoff run $(CONFIG)

test: $(VENV)/.installed $(TABLES)
	$(VENV_PYTHON) -m pytest -q

clean:
	rm -rf build
