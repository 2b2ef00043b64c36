VENV ?= .venv
PYTHON ?= python3
PY := $(VENV)/bin/python
GONSA := $(PY) -m gonsa

.PHONY: all venv tables size schematic layout check signoff test clean

all: layout schematic

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e ".[test]"
	touch $@

tables size:
	@echo "make $@: this stage is not built yet (signoff/pending lists gonsa:$@)" >&2
	@exit 1

schematic: venv
	$(GONSA) schematic --cell input_pair --out build/schematic

layout: venv
	$(GONSA) layout --out build/layout

check: layout
	$(GONSA) check-layout build/layout/input_pair.gds

signoff: all
	signoff run signoff/csa.toml

test: venv
	$(PY) -m pytest -q tests

clean:
	rm -rf build
