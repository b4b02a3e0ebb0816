# ==============================================================================
# Makefile : views, sign-off and tests of copcolumnsizer
# ==============================================================================

SHELL   := bash
VENV    := build/venv
# hdl21 7.0.0 and ihp-hdl21 7.0.0 need a Python below 3.13, which python3 may not be.
# A name on PATH is taken only if it runs, because a pyenv shim can stand for a version that is not selected.
VENV_PYTHON ?= $(shell for version in 3.12 3.11; do command -v python$$version >/dev/null && python$$version -c '' 2>/dev/null && { command -v python$$version; break; }; done)
PYTHON  := $(VENV)/bin/python
SIZES   := design/sizes.toml
CELLS   := cim_bitcell cim_rwl_driver cim_tile cim_periphery cim_column cim_array16x8
NETLIST := $(foreach cell,$(CELLS),build/netlist/$(cell).spice)
DECKS   := build/benches/column_inl.sp build/benches/column_mc.sp build/benches/column_rows.sp build/benches/array_pattern.sp \
           build/benches/column_verilog.sp
GDS     := $(foreach cell,$(CELLS),build/gds/$(cell).gds)
MACROS  := cim_bitcell cim_column cim_array16x8
LEF     := $(foreach cell,$(MACROS),build/lef/$(cell).lef)
SOURCES := $(wildcard copcolumnsizer/*.py copcolumnsizer/circuits/*.py copcolumnsizer/floorplan/*.py)

export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: venv size wiring mc500 netlist layout views lef lef-commit verilog latchup wide-metal liberty constraints \
        datasheet signoff read-signoff test clean

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	@[ -n "$(VENV_PYTHON)" ] || { echo "make: no python3.12 or python3.11 on PATH; hdl21 7.0.0 needs Python 3.11 or 3.12 (set VENV_PYTHON)" >&2; exit 1; }
	$(VENV_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

# The cell sizer writes the bitcell's tables of design/sizes.toml and build/sizing/report.md (TPE and random
# search, seed 1, 150 trials each), then the column sizer writes its [column] table and build/sizing/column.md
# (TPE, random search and TPE from an analytic first cut, seed 1, 80 trials each), its trial benches
# loaded with the extracted column's wiring of design/wiring.toml.
size: $(VENV)/installed
	$(PYTHON) -m copcolumnsizer size-cell
	$(PYTHON) -m copcolumnsizer size-column

# After a signoff run: the wiring capacitance of the extracted column into design/wiring.toml
wiring: $(VENV)/installed
	$(PYTHON) -m copcolumnsizer wiring

# Outside CI: column_mc and one read stack, 500 samples (seeds 1 to 500) at tt and ss, 27 C; writes doc/mismatch.rst.
mc500: $(VENV)/installed
	$(PYTHON) -m copcolumnsizer mismatch --samples 500 --temp 27 --corner tt --corner ss

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

netlist: $(NETLIST) $(DECKS)

build/netlist/%.spice: $(SIZES) $(SOURCES) $(VENV)/installed
	$(PYTHON) -m copcolumnsizer netlist --cell $* --sizes $(SIZES) --output $@

build/benches/%.sp: $(SIZES) $(SOURCES) $(VENV)/installed
	$(PYTHON) -m copcolumnsizer deck $* --sizes $(SIZES) --output $@

layout: $(GDS)

# The kit's PCell library writes fixed file names into TMPDIR, so every KLayout run gets its own.
build/gds/%.gds: $(SIZES) $(SOURCES) layout/%.py layout/draw.py
	mkdir -p build/tmp/$*
	TMPDIR=$(abspath build/tmp/$*) klayout -zz -rd sizes=$(SIZES) -rd output=$@ -r layout/$*.py

# the array places the column as drawn
build/gds/cim_array16x8.gds: build/gds/cim_column.gds

views: netlist layout

# LEF abstracts through Magic's lef write; signoff's rebuilt check holds views/lef/ to them.
lef: $(LEF)

build/lef/%.lef: build/gds/%.gds build/netlist/%.spice copcolumnsizer/abstract.py $(VENV)/installed
	$(PYTHON) -m copcolumnsizer lef --cell $* --output $@

# After a layout change: copy the abstracts just built into views/lef/ for the commit
lef-commit: $(LEF)
	mkdir -p views/lef
	cp $(LEF) views/lef/

# The column's "rc" extraction as signoff's read-timing checks simulate it
EXTRACTED := build/read_timing/cim_column.spice

$(EXTRACTED): build/gds/cim_column.gds build/netlist/cim_column.spice signoff/cim_read.toml
	signoff extract signoff/cim_read.toml cim_column --to build/read_timing

# Outside CI: a Liberty a corner of signoff/cim_read.limits.toml from the extraction, into views/lib/
liberty: $(EXTRACTED) $(VENV)/installed
	$(PYTHON) -m copcolumnsizer liberty --netlist $(EXTRACTED) --output views/lib

# The Liberty's setup of X and its least PULSE and WWL widths, run as stated and 30% short at every corner
constraints: $(EXTRACTED) $(VENV)/installed
	$(PYTHON) -m copcolumnsizer constraints --netlist $(EXTRACTED) --library views/lib

# After make test: doc/datasheet.rst and its plots from that run's sign-off reports and the committed Liberty;
# COMMIT names the commit that the run built.
COMMIT ?= $(shell git rev-parse --short HEAD)

datasheet: $(VENV)/installed
	$(PYTHON) -m copcolumnsizer.datasheet --run build/signoff/cim --read-run build/signoff/cim_read --library views/lib \
	    --commit $(COMMIT) --output doc/datasheet.rst --figures doc/datasheet

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------

# LU.b, which the kit's decks do not check: every N+ Activ outside an NWell within 20 um of a substrate tie
latchup: $(GDS) $(VENV)/installed
	@status=0; \
	for cell in $(CELLS); do $(PYTHON) -m copcolumnsizer.measure.latchup build/gds/$$cell.gds --top $$cell || status=1; done; \
	exit $$status

# the space beside wide metal, Metal1 to Metal5, which the own script measures apart from the kit's deck
wide-metal: $(GDS) $(VENV)/installed
	@status=0; \
	for cell in $(CELLS); do \
	    case $$cell in cim_column|cim_array16x8) upper="Metal4 Metal5";; cim_periphery) upper="Metal4";; *) upper="";; esac; \
	    $(PYTHON) -m copcolumnsizer.measure.wide_space build/gds/$$cell.gds --top $$cell --layers Metal1 Metal2 Metal3 $$upper || status=1; \
	done; \
	exit $$status

# the behavioural models' testbenches under iverilog; each prints PASS or FAIL with its count of checks
VERILOG_MODELS := $(wildcard views/verilog/*.v)
VERILOG_BENCHES := cim_column_tb cim_array16x8_tb

verilog:
	@mkdir -p build/verilog; status=0; \
	for bench in $(VERILOG_BENCHES); do \
	    iverilog -g2012 -Wall -o build/verilog/$$bench.vvp $(VERILOG_MODELS) tests/verilog/$$bench.v || { status=1; continue; }; \
	    vvp -n build/verilog/$$bench.vvp > build/verilog/$$bench.out 2>&1; \
	    grep '^\(PASS\|FAIL\)' build/verilog/$$bench.out; \
	    grep -q "^PASS $$bench:" build/verilog/$$bench.out && ! grep -q '^FAIL' build/verilog/$$bench.out || status=1; \
	done; \
	exit $$status

signoff: views lef
	signoff run signoff/cim.toml

read-signoff: views lef
	signoff run signoff/cim_read.toml

# Every part runs even when one fails, and any failing fails the target.
test: views lef
	@status=0; \
	$(PYTHON) -m pytest -q || status=1; \
	$(MAKE) --no-print-directory verilog || status=1; \
	$(MAKE) --no-print-directory latchup || status=1; \
	$(MAKE) --no-print-directory wide-metal || status=1; \
	signoff run signoff/cim.toml || status=1; \
	$(MAKE) --no-print-directory constraints || status=1; \
	signoff run signoff/cim_read.toml || status=1; \
	exit $$status

clean:
	rm -rf build
