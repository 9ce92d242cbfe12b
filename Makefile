# Ocelx build: `make` draws every cell and view, `make check` runs the tests
# and the sign-off.

VENV := build/venv
PYTHON := $(VENV)/bin/python
CELLS := ocx_inv_x1 ocx_tap ocx_tie ocx_fill_x1 ocx_fill_x2 ocx_c2_x1 ocx_c2r_x1
GENERATOR := $(wildcard ocelx/*.py ocelx/cells/*.py) ocelx/rules.toml

.PHONY: all gds lef views check clean

all: gds lef

$(VENV)/done: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check '.[test]'
	touch $@

# Layout
gds: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: $(GENERATOR) | $(VENV)/done
	$(PYTHON) -m ocelx gds $* --out build/gds

# Abstracts
lef: build/lef/ocelx_site.lef $(CELLS:%=build/lef/%.lef)

build/lef/ocelx_site.lef: $(GENERATOR) | $(VENV)/done
	$(PYTHON) -m ocelx site --out build/lef

build/lef/%.lef: build/gds/%.gds cells/%.cdl
	$(PYTHON) -m ocelx lef $* --out build/lef

# Copy rebuilt abstracts over the committed ones
views: lef
	cp build/lef/*.lef lef/

check: all
	$(PYTHON) -m pytest -q
	signoff run signoff/ocelx.toml

clean:
	rm -rf build/gds build/lef build/signoff
