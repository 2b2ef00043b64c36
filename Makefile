VENV ?= .venv
PYTHON ?= python3
PY := $(VENV)/bin/python
GONSA := $(PY) -m gonsa
INSTALLED := $(VENV)/.installed

LAYOUT := build/layout/input_pair.gds
SCHEMATIC := build/schematic/input_pair.spice

.PHONY: all venv tables passives pelgrom size schematic csa benches compare crossings layout check signoff test clean

all: tables size layout schematic benches

venv: $(INSTALLED)

$(INSTALLED): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e ".[test]"
	touch $@

# gonsa keeps a table whose key still matches, so a second run simulates nothing
tables: | $(INSTALLED)
	$(GONSA) tables

passives: | $(INSTALLED)
	$(GONSA) passives

pelgrom: tables
	$(GONSA) pelgrom

size: tables passives pelgrom
	$(GONSA) size specs/csa.toml --out build/csa

schematic: $(SCHEMATIC) csa

# the csa's schematic and benches follow the sizing, which make size rewrites each time
csa: | $(INSTALLED)
	$(GONSA) schematic --cell csa --out build/schematic

benches: csa
	$(GONSA) benches

compare: benches
	$(GONSA) compare

crossings: benches
	$(GONSA) compare --crossings

$(SCHEMATIC): gonsa/schematic.py gonsa/xschem.py gonsa/pair.py | $(INSTALLED)
	$(GONSA) schematic --cell input_pair --out build/schematic

layout: $(LAYOUT)

$(LAYOUT): layout/unit.tcl layout/input_pair.py gonsa/layout/draw.py gonsa/pair.py | $(INSTALLED)
	$(GONSA) layout --out build/layout

check: $(LAYOUT)
	$(GONSA) check-layout $(LAYOUT)

# the fault copies call python from PATH, so the venv comes first
signoff: all
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/csa.toml

test: $(INSTALLED)
	$(PY) -m pytest -q tests

clean:
	rm -rf build
