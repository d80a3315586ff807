# twdriver build

PYTHON ?= python3
RECORD := design/twdriver.toml
CELLS := twd_cbank twd_rbank
SOURCES := $(RECORD) $(wildcard bocsizer/*.py)
LAYOUT_SOURCES := $(SOURCES) $(wildcard bocsizer/layout/*.py)

.PHONY: all netlists layouts summary test clean

all: netlists layouts summary

netlists: $(CELLS:%=build/cells/%.spice)

layouts: $(CELLS:%=build/gds/%.gds)

build/cells/%.spice: $(SOURCES)
	$(PYTHON) -m bocsizer.cli netlist $(RECORD) --out build/cells --cell $*

build/gds/%.gds: $(LAYOUT_SOURCES)
	$(PYTHON) -m bocsizer.cli layout $(RECORD) $* --out $@

summary:
	$(PYTHON) -m bocsizer.cli summary $(RECORD)

test:
	$(PYTHON) -m pytest

clean:
	rm -rf build
