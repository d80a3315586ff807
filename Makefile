# twdriver build

PYTHON ?= python3
VENV := build/venv
RECORD := design/twdriver.toml
CELLS := twd_cbank twd_rbank twd_cell twd_scan twd_decoder
BENCHES := cbank ac scan drive
SOURCES := $(RECORD) $(wildcard bocsizer/*.py)
LAYOUT_SOURCES := $(SOURCES) $(wildcard bocsizer/layout/*.py)

.PHONY: all setup netlists layouts summary test bench clean

all: setup netlists layouts summary

# Run the tool with the environment under build/ once setup has made one, else with PYTHON
RUN_PYTHON = $(shell test -x $(VENV)/bin/python && echo $(VENV)/bin/python || echo $(PYTHON))
export PATH := $(abspath $(VENV))/bin:$(PATH)
INSTALL := -m pip install --quiet -e ".[test]"

# Install the package and its test runner once. Where the system Python refuses installs as
# externally managed (PEP 668), make a virtual environment under build/ and install into that.
setup: build/.setup

build/.setup: pyproject.toml
	mkdir -p build
	@if [ -x $(VENV)/bin/python ]; then \
	    echo '$(VENV)/bin/python $(INSTALL)'; \
	    $(VENV)/bin/python $(INSTALL); \
	else \
	    echo '$(PYTHON) $(INSTALL)'; \
	    if $(PYTHON) $(INSTALL) 2>build/setup.log; then \
	        cat build/setup.log >&2; \
	    else \
	        grep -q externally-managed-environment build/setup.log || { cat build/setup.log >&2; exit 1; }; \
	        echo "setup: $(PYTHON) refuses system installs, so the package goes into $(VENV)"; \
	        echo '$(PYTHON) -m venv $(VENV)'; \
	        $(PYTHON) -m venv $(VENV) || { rm -rf $(VENV); exit 1; }; \
	        echo '$(VENV)/bin/python $(INSTALL)'; \
	        $(VENV)/bin/python $(INSTALL); \
	    fi; \
	fi
	touch $@

EVENTS := build/benches/cbank_scan.txt

netlists: $(CELLS:%=build/cells/%.spice) $(BENCHES:%=build/benches/%.sp) $(EVENTS)

layouts: $(CELLS:%=build/gds/%.gds)

build/cells/%.spice: $(SOURCES) | build/.setup
	$(RUN_PYTHON) -m bocsizer.cli netlist $(RECORD) --out build/cells --cell $*

build/benches/%.sp: $(SOURCES) | build/.setup
	$(RUN_PYTHON) -m bocsizer.cli netlist $(RECORD) --bench-out build/benches --bench $*

# Write the C bank bench's deck and the scan events that it reads in one run
build/benches/cbank.sp $(EVENTS) &: $(SOURCES) | build/.setup
	$(RUN_PYTHON) -m bocsizer.cli netlist $(RECORD) --bench-out build/benches --bench cbank

build/gds/%.gds: $(LAYOUT_SOURCES) | build/.setup
	$(RUN_PYTHON) -m bocsizer.cli layout $(RECORD) $* --out $@

summary: | build/.setup
	$(RUN_PYTHON) -m bocsizer.cli summary $(RECORD)

test: setup
	$(RUN_PYTHON) -m pytest

# Compare and time the tool against ngspice on the extracted unit cell, at the record and at the
# design points of tests/cases/points, at every corner and extreme code, JOBS ngspice runs at once
POINTS := $(sort $(wildcard tests/cases/points/*.toml))
JOBS ?= 4

bench: setup netlists layouts
	signoff extract signoff/twdriver.toml twd_cell
	$(RUN_PYTHON) -m bocsizer.benchmark $(RECORD) $(POINTS) --netlist build/extracted/twd_cell.spice --jobs $(JOBS)

clean:
	rm -rf build
