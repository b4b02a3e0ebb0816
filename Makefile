# ==============================================================================
# Makefile : views, sign-off and tests of copcolumnsizer
# ==============================================================================

SHELL   := bash
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
SIZES   := design/sizes.toml
NETLIST := build/netlist/cim_bitcell.spice
GDS     := build/gds/cim_bitcell.gds
SOURCES := $(wildcard copcolumnsizer/*.py copcolumnsizer/circuits/*.py)

export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: venv netlist layout views signoff test clean

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

netlist: $(NETLIST)

$(NETLIST): $(SIZES) $(SOURCES) $(VENV)/installed
	$(PYTHON) -m copcolumnsizer netlist --sizes $(SIZES) --output $@

layout: $(GDS)

# The kit's PCell library writes fixed file names into TMPDIR, so every KLayout run gets its own.
$(GDS): $(SIZES) $(SOURCES) layout/cim_bitcell.py
	mkdir -p build/tmp/layout
	TMPDIR=$(abspath build/tmp/layout) klayout -zz -rd sizes=$(SIZES) -rd output=$@ -r layout/cim_bitcell.py

views: netlist layout

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------

signoff: views
	signoff run signoff/cim.toml

# Both halves run even when the first fails, and either failing fails the target.
test: views
	@status=0; \
	$(PYTHON) -m pytest -q || status=1; \
	signoff run signoff/cim.toml || status=1; \
	exit $$status

clean:
	rm -rf build
