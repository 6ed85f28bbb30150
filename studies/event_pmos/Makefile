ROOT := $(abspath ../..)
REVISION ?= HEAD
CORNERS := tt,ss_cold,ff_hot
BENCHES := spike sweep standby power_off handshake
JOBS ?= 2
SAMPLES ?= 40

# Each variant runs on its own copy of the project at REVISION with one patch applied
VARIANTS := drawn narrow minimum undersized
PATCH_drawn :=
PATCH_narrow := $(abspath narrow.patch)
PATCH_minimum := $(ROOT)/tests/faults/minimum_event_pmos.patch
PATCH_undersized := $(ROOT)/tests/faults/undersized_event_pmos.patch

# Bench case of the sweep: M6 at 0.42/1 on the layout of def3825, whose sweep bench tied VSS
# with a voltage source
BEFORE := def3825
PATCH_before := $(PATCH_narrow)

.PHONY: all mismatch before checks summary clean
.SECONDARY:

all: $(VARIANTS:%=build/%/sim/spec/table.md)

mismatch: $(VARIANTS:%=build/%/mismatch/spec/table.md)

before: build/before/sim/spec/table.md

build/%/copy/done:
	rm -rf build/$*/copy
	mkdir -p build/$*/copy/build
	git -C $(ROOT) archive $(if $(filter before,$*),$(BEFORE),$(REVISION)) | tar -x -C build/$*/copy
	ln -s $(ROOT)/build/venv build/$*/copy/build/venv
	$(if $(PATCH_$*),patch -d build/$*/copy -p1 < $(PATCH_$*))
	$(MAKE) -C build/$*/copy -o build/venv/done all
	touch $@

# signoff sim exits non-zero on any missed row, and a per-corner row is judged at every corner
# run, so its status is not taken. table.md and values.csv hold every figure.
build/%/sim/spec/table.md: build/%/copy/done
	-cd build/$*/copy && signoff sim signoff/tfs_pixel.toml $(BENCHES) --corner $(CORNERS) --samples 0 \
		-j $(JOBS) --out $(abspath build/$*/sim)
	test -s $@

build/%/mismatch/spec/table.md: build/%/copy/done
	-cd build/$*/copy && signoff sim signoff/tfs_pixel.toml standby --corner tt --samples $(SAMPLES) \
		-j $(JOBS) --out $(abspath build/$*/mismatch)
	test -s $@

build/before/sim/spec/table.md: build/before/copy/done
	-cd build/before/copy && signoff sim signoff/tfs_pixel.toml sweep --corner tt --samples 0 -j 1 \
		--out $(abspath build/before/sim)
	test -s $@

# DRC and LVS of each patched layout
checks: $(VARIANTS:%=build/%/copy/done)
	status=0; for variant in $(VARIANTS); do \
		(cd build/$$variant/copy && signoff run signoff/tfs_pixel.toml --only drc,lvs) > build/$$variant/checks.txt 2>&1 \
		|| status=1; echo "$$variant: $$(tail -n 1 build/$$variant/checks.txt)"; done; exit $$status

summary:
	@for table in build/*/*/spec/table.md; do echo "## $$table"; cat $$table; echo; done

clean:
	rm -rf build
