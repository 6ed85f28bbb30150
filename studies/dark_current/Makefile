CORNERS := ss ff
PYTHON ?= $(abspath ../../build/venv/bin/python)
SHELL := bash
.SHELLFLAGS := -o pipefail -c

# Run signoff extract signoff/tfs_pixel.toml from the repository root first, and signoff run for SPEC
EXTRACTED ?= $(abspath ../../build/extracted/tfs_pixel.spice)
SCHEMATIC ?= $(abspath ../../build/spice/tfs_pixel.spice)
SPEC ?= $(abspath ../../build/signoff/tfs_pixel/spec)
CONFIG ?= $(abspath ../../signoff/tfs_pixel.toml)

.PHONY: all clean
.PRECIOUS: build/%/deck.sp build/%/deck.log
.DELETE_ON_ERROR:

all: $(CORNERS:%=build/%/report.txt)

build/%/deck.sp: dark_current.py integration.cir $(EXTRACTED) $(SCHEMATIC)
	$(PYTHON) dark_current.py deck $* build/$* --extracted $(EXTRACTED) --schematic $(SCHEMATIC)

# ngspice reads .spiceinit from the working directory, so decks run from here
build/%/deck.log: build/%/deck.sp .spiceinit
	ngspice -b $< > $@ 2> build/$*/deck.err

build/%/report.txt: build/%/deck.log $(CONFIG)
	$(PYTHON) dark_current.py report $* build/$* --spec $(SPEC) --config $(CONFIG) | tee $@

clean:
	rm -rf build
