PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
VENV := build/venv
PYTHON := $(VENV)/bin/python
PIXELS := tfs_pixel tfs_pixel_gen1
MEMORY := sram_bitcell ts_sram8x8
CELLS := $(PIXELS) $(MEMORY)
HANDOVER := tfs_pixel
SOURCES := $(shell find src -name '*.py' -o -name '*.j2') pyproject.toml
MC_SAMPLES ?= 300
MC_JOBS ?= $(shell nproc)
MC := build/mc
MC_SEED ?=
SEED := $(if $(MC_SEED),--seed $(MC_SEED))
SRAM_SAMPLES ?= 40

.PHONY: all layout netlists abstracts views check-guard test signoff matching dark-current mc sram-mc figures venv clean
.DELETE_ON_ERROR:
.SECONDARY:

all: layout netlists abstracts

venv: $(VENV)/done

# The venv sees the system site-packages so that KLayout's module comes from PYTHON_EXE.
$(VENV)/done: pyproject.toml
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -e '.[test]'
	touch $@

layout: $(CELLS:%=build/gds/%.gds)

netlists: $(CELLS:%=build/spice/%.spice) build/spice/ts_sram_pattern.cir

# The venv's editable install points at the tree that made it, so a fault's copy of the tree
# names its own sources.
build/tcl/%.tcl: $(SOURCES) $(VENV)/done
	PYTHONPATH=src $(PYTHON) -m aralia layout $* --out build

build/gds/%.gds: build/tcl/%.tcl tcl/write_cell.tcl
	CELL=$* BUILD=build magic -dnull -noconsole -rcfile $(MAGICRC) tcl/write_cell.tcl </dev/null

build/spice/%.spice: $(SOURCES) $(VENV)/done
	PYTHONPATH=src $(PYTHON) -m aralia netlist $* --out build

build/spice/ts_sram_pattern.cir: $(SOURCES) $(VENV)/done
	PYTHONPATH=src $(PYTHON) -m aralia.pattern bench $@

# HAND-OVER VIEWS
# The committed copies in views/ are renewed by make views, and signoff's rebuilt check fails a copy
# that differs from the one built here.
abstracts: $(HANDOVER:%=build/lef/%.lef) $(HANDOVER:%=build/sym/%.sym)

build/lef/%.tcl: $(SOURCES) $(VENV)/done
	PYTHONPATH=src $(PYTHON) -m aralia abstract $* --out build

build/lef/%.lef: build/lef/%.tcl build/gds/%.gds
	cd build/mag && magic -dnull -noconsole -rcfile $(MAGICRC) ../lef/$*.tcl </dev/null
	{ echo "# Written by make abstracts with Magic's lef write -hide from the built layout of $*. Do not edit."; \
		cat build/lef/$*.magic.lef; } > $@
	rm build/lef/$*.magic.lef

build/sym/%.sym: $(SOURCES) $(VENV)/done
	PYTHONPATH=src $(PYTHON) -m aralia symbol $* --out build

views: abstracts
	mkdir -p views
	cp $(HANDOVER:%=build/lef/%.lef) $(HANDOVER:%=build/sym/%.sym) views/

check-guard: layout
	PYTHONPATH=src $(PYTHON) -m aralia.guard $(PIXELS:%=build/gds/%.gds)

test: $(VENV)/done
	PYTHONPATH=src $(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/tfs_pixel.toml
	signoff run signoff/ts_sram.toml

# Spike spread of the last signoff run against its Pelgrom estimate
matching:
	PYTHONPATH=src $(PYTHON) -m aralia.matching build/signoff/tfs_pixel/spec

# Spike spread at SS -40 C and FF 85 C of the last signoff run against the dark-current study's
# prediction, on the netlist that signoff extracted
dark-current:
	$(MAKE) -C studies/dark_current -j2 EXTRACTED=$(abspath build/signoff/tfs_pixel/netlists/tfs_pixel.spice) \
		SCHEMATIC=$(abspath build/spice/tfs_pixel.spice) SPEC=$(abspath build/signoff/tfs_pixel/spec)

# signoff sim exits non-zero whenever a row is unmet, and it judges the per-corner spike_time rows
# at tt as well, so its status is not taken. The report fails on any sample or figure it cannot read.
mc: all
	rm -rf $(MC)
	-signoff sim signoff/tfs_pixel.toml spike --corner tt --samples $(MC_SAMPLES) $(SEED) -j $(MC_JOBS) --out $(MC)/spike
	-signoff sim signoff/tfs_pixel.toml standby --corner tt --samples $(MC_SAMPLES) $(SEED) -j $(MC_JOBS) --out $(MC)/standby
	-signoff sim signoff/tfs_pixel.toml sweep --corner tt --samples 0 -j $(MC_JOBS) --out $(MC)/sweep
	PYTHONPATH=src $(PYTHON) -m aralia.mc $(MC) --samples $(MC_SAMPLES) $(SEED)

# Bitcell margins over mismatch at tt. signoff sim exits non-zero when a sample misses a stretch row,
# so its status is not taken. The report fails on any sample or figure it cannot read.
sram-mc: all
	rm -rf build/mc_sram
	-signoff sim signoff/ts_sram.toml butterfly --corner tt --samples $(SRAM_SAMPLES) $(SEED) -j $(MC_JOBS) --out build/mc_sram/butterfly
	-signoff sim signoff/ts_sram.toml ncurve --corner tt --samples $(SRAM_SAMPLES) $(SEED) -j $(MC_JOBS) --out build/mc_sram/ncurve
	PYTHONPATH=src $(PYTHON) -m aralia.mc build/mc_sram --samples $(SRAM_SAMPLES) $(SEED) --figures sram

# DATASHEET FIGURES
# From the pixel's spec folder of a signoff run and the folders of make mc and make sram-mc. RUN names
# the runs, and each SVG keeps it.
SPEC ?= build/signoff/tfs_pixel/spec
MC_SRAM ?= build/mc_sram
FIGURES := doc/figures
RUN ?= the working tree
figures:
	mkdir -p $(FIGURES)
	PYTHONPATH=src $(PYTHON) -m aralia.plots $(SPEC) $(FIGURES)/tfs_pixel_spike_time.svg --note "sweep bench, $(RUN)"
	PYTHONPATH=src $(PYTHON) -m aralia.mc $(MC) --samples $(MC_SAMPLES) $(SEED) --note "make mc, $(RUN)"
	for figure in spike_t_spike_us standby_ratio standby_i_gen2_pa standby_i_gen1_pa; do \
		cp $(MC)/$$figure.svg $(FIGURES)/tfs_pixel_mc_$${figure#*_}.svg; done
	PYTHONPATH=src $(PYTHON) -m aralia.mc $(MC_SRAM) --samples $(SRAM_SAMPLES) $(SEED) --figures sram --note "make sram-mc, $(RUN)"
	for figure in butterfly_hold_snm_mv butterfly_read_snm_mv ncurve_write_trip_mv; do \
		cp $(MC_SRAM)/$$figure.svg $(FIGURES)/ts_sram_mc_$${figure#*_}.svg; done

clean:
	rm -rf build/tcl build/mag build/gds build/spice build/lef build/sym build/signoff build/mc build/mc_sram
