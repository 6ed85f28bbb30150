CORNERS := tt ss ff
PYTHON ?= $(abspath ../../build/venv/bin/python)
CONTRIBUTORS := $(CORNERS:%=build/contributors_%.log)
CHECKS := build/m6_bins_ss.log build/photodiode_ff.log

# Run signoff extract signoff/tfs_pixel.toml from the repository root first
GEN2 ?= $(abspath ../../build/extracted/tfs_pixel.spice)
GEN1 ?= $(abspath ../../build/extracted/tfs_pixel_gen1.spice)
SCHEMATIC_GEN2 ?= $(abspath ../../build/spice/tfs_pixel.spice)
SCHEMATIC_GEN1 ?= $(abspath ../../build/spice/tfs_pixel_gen1.spice)
NETLISTS := $(GEN2) $(GEN1) $(SCHEMATIC_GEN2) $(SCHEMATIC_GEN1)

.PHONY: all summary clean
.PRECIOUS: build/contributors_%.sp

all: $(CONTRIBUTORS) $(CHECKS)

build/contributors_%.sp: contributors.py standby.cir $(NETLISTS)
	@mkdir -p build
	$(PYTHON) contributors.py $* $@ --gen2 $(GEN2) --gen1 $(GEN1) \
		--schematic-gen2 $(SCHEMATIC_GEN2) --schematic-gen1 $(SCHEMATIC_GEN1)

# ngspice reads .spiceinit from the working directory, so decks run from here
build/contributors_%.log: build/contributors_%.sp .spiceinit
	ngspice -b $< > $@ 2> build/contributors_$*.err

build/%.log: %.sp .spiceinit
	@mkdir -p build
	ngspice -b $< > $@ 2> build/$*.err

build/m6_bins_ss.log: ../standby_prototype/pixels.cir

summary: $(CONTRIBUTORS) $(CHECKS)
	@grep -h " = " $^

clean:
	rm -rf build
