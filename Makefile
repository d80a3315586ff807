# twdriver build

PYTHON ?= python3
RECORD := design/twdriver.toml
CELLS := twd_cbank twd_rbank twd_cell twd_scan twd_decoder
BENCHES := cbank ac scan drive
SOURCES := $(RECORD) $(wildcard bocsizer/*.py)
LAYOUT_SOURCES := $(SOURCES) $(wildcard bocsizer/layout/*.py)

.PHONY: all setup netlists layouts summary test bench clean

all: setup netlists layouts summary

# Install the package and its test runner once
setup: build/.setup

build/.setup: pyproject.toml
	$(PYTHON) -m pip install --quiet -e ".[test]"
	mkdir -p build && touch $@

EVENTS := build/benches/cbank_scan.txt

netlists: $(CELLS:%=build/cells/%.spice) $(BENCHES:%=build/benches/%.sp) $(EVENTS)

layouts: $(CELLS:%=build/gds/%.gds)

build/cells/%.spice: $(SOURCES)
	$(PYTHON) -m bocsizer.cli netlist $(RECORD) --out build/cells --cell $*

build/benches/%.sp: $(SOURCES)
	$(PYTHON) -m bocsizer.cli netlist $(RECORD) --bench-out build/benches --bench $*

# Write the C bank bench's deck and the scan events that it reads in one run
build/benches/cbank.sp $(EVENTS) &: $(SOURCES)
	$(PYTHON) -m bocsizer.cli netlist $(RECORD) --bench-out build/benches --bench cbank

build/gds/%.gds: $(LAYOUT_SOURCES)
	$(PYTHON) -m bocsizer.cli layout $(RECORD) $* --out $@

summary:
	$(PYTHON) -m bocsizer.cli summary $(RECORD)

test: setup
	$(PYTHON) -m pytest

# Time the tool's prediction against ngspice on the extracted unit cell, at every corner and extreme code
bench: setup netlists layouts
	signoff extract signoff/twdriver.toml twd_cell
	$(PYTHON) -m bocsizer.benchmark $(RECORD) --netlist build/extracted/twd_cell.spice

clean:
	rm -rf build
