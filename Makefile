VENV ?= .venv
PYTHON ?= python3
PY := $(VENV)/bin/python
GONSA := $(PY) -m gonsa
INSTALLED := $(VENV)/.installed

LAYOUT := build/layout/input_pair.gds
CSA_LAYOUT := build/layout/csa.gds
SIZING := build/csa/sizing.json
SCHEMATIC := build/schematic/input_pair.spice

.PHONY: all venv tables passives pelgrom size schematic csa benches compare crossings layout check figure ir_drop signoff test clean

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

size: $(SIZING)

# the sizing runs again only when its inputs change, since make, make check and make signoff all need it
$(SIZING): specs/csa.toml signoff/csa.limits.toml signoff/pending $(wildcard gonsa/*.py gonsa/*/*.py) | $(INSTALLED)
	$(MAKE) --no-print-directory tables passives pelgrom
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

$(SCHEMATIC): gonsa/schematic.py gonsa/xschem.py gonsa/pair.py gonsa/unit.py | $(INSTALLED)
	$(GONSA) schematic --cell input_pair --out build/schematic

layout: $(LAYOUT) $(CSA_LAYOUT)

$(LAYOUT): layout/unit.tcl layout/input_pair.py gonsa/layout/draw.py gonsa/pair.py gonsa/unit.py | $(INSTALLED)
	$(GONSA) layout --out build/layout

# the csa's layout follows its schematic's netlist, which make csa rewrites each time, and the sizing's currents
$(CSA_LAYOUT): csa $(SIZING) layout/cells.tcl layout/csa.py $(wildcard gonsa/layout/*.py) | $(INSTALLED)
	$(GONSA) layout --cell csa --out build/layout

check: $(LAYOUT) $(CSA_LAYOUT)
	$(GONSA) check-layout $(LAYOUT)
	$(GONSA) check-layout $(CSA_LAYOUT) --cell csa

# the csa's DC benches at tt on signoff's rc extraction, outside CI: each .op takes minutes on that netlist
ir_drop: $(CSA_LAYOUT) benches
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/csa.toml cm supply offset --corner tt --samples 0 \
		-D parasitics=rc -D spice_options=klu --out build/studies/ir_drop

# doc/figures/csa_layout.png is committed; this target draws it again from the built layout
figure: $(CSA_LAYOUT)
	$(PY) layout/figure.py $(CSA_LAYOUT) doc/figures/csa_layout.png

# the fault copies call python from PATH, so the venv comes first
signoff: all
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/csa.toml

# the tests run in groups side by side, each group in a pytest of its own with its own temporary folder. The files
# that use the session's sizing share a group, since each pytest sizes the csa once, and the budget search, the
# slowest test, runs apart. Any file that no group names runs with the rest.
TEST_BUDGET := tests/test_csa.py::test_a_budget_one_percent_below_the_need_fails
TEST_SIZING := tests/test_csa.py tests/test_bias_noise.py tests/test_degeneration.py
TEST_REVIEW := tests/test_sizing_review.py
TEST_TABLES := tests/test_tables.py tests/test_table_build.py tests/test_lookup.py tests/test_passives.py \
	tests/test_passive_corners.py
TEST_REST := $(filter-out $(TEST_SIZING) $(TEST_REVIEW) $(TEST_TABLES),$(wildcard tests/test_*.py))
TEST_GROUPS := test-budget test-sizing test-review test-tables test-rest

# the groups would overwrite one another's record of failed tests, so pytest keeps no cache
PYTEST = mkdir -p build/tests && $(PY) -m pytest -q -p no:cacheprovider --basetemp=build/tests/$@

.PHONY: $(TEST_GROUPS)

test: $(INSTALLED)
	$(MAKE) --no-print-directory -j $(words $(TEST_GROUPS)) -k --output-sync=target $(TEST_GROUPS)

test-budget: | $(INSTALLED)
	$(PYTEST) $(TEST_BUDGET)

test-sizing: | $(INSTALLED)
	$(PYTEST) $(TEST_SIZING) --deselect $(TEST_BUDGET)

test-review: | $(INSTALLED)
	$(PYTEST) $(TEST_REVIEW)

test-tables: | $(INSTALLED)
	$(PYTEST) $(TEST_TABLES)

test-rest: | $(INSTALLED)
	$(PYTEST) $(TEST_REST)

clean:
	rm -rf build
