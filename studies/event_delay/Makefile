ROOT := $(abspath ../..)
REVISION ?= HEAD
CORNERS := tt,ss_cold,ff_hot
JOBS ?= 3

SHELL := bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all clean
.DELETE_ON_ERROR:
.SECONDARY:

all: build/compare.txt

# The copy at REVISION carries the study variant of the spike bench and shares the project's build/venv
build/copy/done: fine.patch
	rm -rf build/copy
	mkdir -p build/copy/build
	git -C $(ROOT) archive $(REVISION) | tar -x -C build/copy
	ln -s $(ROOT)/build/venv build/copy/build/venv
	patch -d build/copy -p1 < fine.patch
	$(MAKE) -C build/copy -o build/venv/done all
	touch $@

# signoff sim exits non-zero on any missed row, and a per-corner row is judged at every corner run,
# so its status is not taken. Each corner's run.log holds both delays.
build/sim/spec/table.md: build/copy/done
	-cd build/copy && signoff sim signoff/tfs_pixel.toml spike --corner $(CORNERS) --samples 0 \
		-j $(JOBS) --out $(abspath build/sim)
	test -s $@

build/compare.txt: build/sim/spec/table.md event_delay.py
	$(ROOT)/build/venv/bin/python event_delay.py build/sim/spec | tee $@

clean:
	rm -rf build
