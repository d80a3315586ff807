# twdriver build

PYTHON ?= python3
VENV := build/venv
VENV_PYTHON := $(VENV)/bin/python
RECORD := design/twdriver.toml
CELLS := twd_cbank twd_rbank twd_cell twd_scan twd_decoder
BENCHES := cbank ac scan drive kick
SOURCES := $(RECORD) $(wildcard bocsizer/*.py) $(wildcard bocsizer/benches/*.py)
LAYOUT_SOURCES := $(SOURCES) $(wildcard bocsizer/layout/*.py)

.PHONY: all setup netlists layouts summary test bench clean FORCE

all: setup netlists layouts summary

# Find the clone that the environment's Python takes the package from. Run it isolated and from
# the root folder, so that neither PYTHONPATH nor the current folder can stand in for the install.
CLONE := $(realpath $(CURDIR))
VENV_PACKAGE := $(shell cd / && $(CLONE)/$(VENV_PYTHON) -I -c 'import bocsizer, os; print(os.path.dirname(os.path.dirname(os.path.realpath(bocsizer.__file__))))' 2>/dev/null)

# Make the environment afresh where it is missing or serves another clone, as a copy made with
# cp -a does until setup runs in it
ifneq ($(VENV_PACKAGE),$(CLONE))
build/.setup: FORCE
endif

# Install the package into the clone's own environment. The environment sees the system's
# packages, so that numpy and klayout come from the system where it has them and pip fetches only
# what is missing. It borrows the system's pip, and takes one from ensurepip where there is none.
setup: build/.setup

build/.setup: pyproject.toml
	@mkdir -p build
	@if [ '$(VENV_PACKAGE)' != '$(CLONE)' ]; then \
	    if [ -n '$(VENV_PACKAGE)' ]; then echo 'setup: $(VENV) takes bocsizer from $(VENV_PACKAGE), so it is made afresh'; fi; \
	    if [ -e $(VENV) ]; then echo 'rm -rf $(VENV)'; rm -rf $(VENV); fi; \
	    echo '$(PYTHON) -m venv --system-site-packages --without-pip $(VENV)'; \
	    $(PYTHON) -m venv --system-site-packages --without-pip $(VENV) || exit 1; \
	    if ! $(VENV_PYTHON) -m pip --version >/dev/null 2>&1; then \
	        echo '$(VENV_PYTHON) -m ensurepip --default-pip'; \
	        $(VENV_PYTHON) -m ensurepip --default-pip >build/setup.log 2>&1 || { cat build/setup.log >&2; rm -rf $(VENV); exit 1; }; \
	    fi; \
	fi
	$(VENV_PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

FORCE:

EVENTS := build/benches/cbank_scan.txt

netlists: $(CELLS:%=build/cells/%.spice) $(BENCHES:%=build/benches/%.sp) $(EVENTS)

layouts: $(CELLS:%=build/gds/%.gds)

build/cells/%.spice: $(SOURCES) | build/.setup
	$(VENV_PYTHON) -m bocsizer.cli netlist $(RECORD) --out build/cells --cell $*

build/benches/%.sp: $(SOURCES) | build/.setup
	$(VENV_PYTHON) -m bocsizer.cli netlist $(RECORD) --bench-out build/benches --bench $*

# Write the C bank bench's deck and the scan events that it reads in one run
build/benches/cbank.sp $(EVENTS) &: $(SOURCES) | build/.setup
	$(VENV_PYTHON) -m bocsizer.cli netlist $(RECORD) --bench-out build/benches --bench cbank

build/gds/%.gds: $(LAYOUT_SOURCES) | build/.setup
	$(VENV_PYTHON) -m bocsizer.cli layout $(RECORD) $* --out $@

summary: | build/.setup
	$(VENV_PYTHON) -m bocsizer.cli summary $(RECORD)

test: setup
	$(VENV_PYTHON) -m pytest

# Compare and time the tool against ngspice on the extracted unit cell, at the record and at the
# design points of tests/cases/points, at every corner and extreme code, JOBS ngspice runs at once
POINTS := $(sort $(wildcard tests/cases/points/*.toml))
JOBS ?= 4

bench: setup netlists layouts
	signoff extract signoff/twdriver.toml twd_cell
	$(VENV_PYTHON) -m bocsizer.benchmark $(RECORD) $(POINTS) --netlist build/extracted/twd_cell.spice --jobs $(JOBS)

clean:
	rm -rf build
