ROOT := $(abspath ../..)
REVISION ?= HEAD
CORNERS := tt,ss_cold,ff_hot
JOBS ?= 3
comma := ,

SHELL := bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all clean
.DELETE_ON_ERROR:
.SECONDARY:

all: build/figures.txt

# The copy at REVISION carries the naive AER and shares the project's build/venv
build/copy/done: naive.patch
	rm -rf build/copy
	mkdir -p build/copy/build
	git -C $(ROOT) archive $(REVISION) | tar -x -C build/copy
	ln -s $(ROOT)/build/venv build/copy/build/venv
	patch -d build/copy -p1 < naive.patch
	$(MAKE) -C build/copy -o build/venv/done all
	touch $@

# signoff sim exits non-zero when unfired_pixel_kept is missed, which is what the study looks for, so
# its status is not taken. Each corner's post.log holds the figures.
build/sim/spec/table.md: build/copy/done
	-cd build/copy && signoff sim signoff/tfs_pixel.toml two_row --corner $(CORNERS) --samples 0 \
		-j $(JOBS) --out $(abspath build/sim)
	test -s $@

build/figures.txt: build/sim/spec/table.md
	for corner in $(subst $(comma), ,$(CORNERS)); do \
		echo "$$corner"; cat build/sim/spec/two_row/$$corner/post.log; \
	done | tee $@

clean:
	rm -rf build
