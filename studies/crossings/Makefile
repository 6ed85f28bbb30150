ROOT := $(abspath ../..)
REVISION ?= HEAD
CROSSINGS := fs_cold,fs_hot,sf_cold,sf_hot,ff_low_hot,ss_low_cold,ss_high_cold,hl,lh
BENCHES := power_off handshake spike standby sweep
JOBS ?= 4
PYTHON := $(ROOT)/build/venv/bin/python

SHELL := bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all clean
.DELETE_ON_ERROR:
.SECONDARY:

all: build/table.md build/tolerance/done

# The copy at REVISION shares the project's build/venv
build/copy/done:
	rm -rf build/copy
	mkdir -p build/copy/build
	git -C $(ROOT) archive $(REVISION) | tar -x -C build/copy
	ln -s $(ROOT)/build/venv build/copy/build/venv
	$(MAKE) -C build/copy -o build/venv/done all
	touch $@

# signoff sim exits non-zero on any missed row, and each row is judged at every crossing, so its
# status is not taken. The tables read each run's post.log.
build/sim/spec/table.md: build/copy/done
	-cd build/copy && signoff sim studies/crossings/crossings.toml $(BENCHES) --corner $(CROSSINGS) --samples 0 \
		-j $(JOBS) --out $(abspath build/sim)
	test -s $@

build/base/spec/table.md: build/copy/done
	-cd build/copy && signoff sim studies/crossings/crossings.toml power_off spike --corner ss_cold,ff_hot --samples 0 \
		-j $(JOBS) --out $(abspath build/base)
	test -s $@

# Wiring capacitance scaled by 0.8, 1 and 1.2. The factor 1 must give back the figures of signoff sim.
build/passives/done: build/base/spec/table.md passives.py
	for bench in power_off spike; do for corner in ss_cold ff_hot; do for factor in 0.8 1 1.2; do \
		$(PYTHON) passives.py build/base/spec/$$bench/$$corner build/passives/$$bench/$${corner}_$$factor \
			$$factor $$bench build/copy build/base/spice || exit 1; \
	done; done; done
	touch $@

build/table.md: build/sim/spec/table.md build/passives/done table.py
	PYTHONPATH=$(ROOT)/src $(PYTHON) table.py build/sim/spec build/passives | tee $@

clean:
	rm -rf build

# The standby bench at SS 1.62 V -40 C with other tolerances, on copies of the crossing run's folder:
# both operating points ten times lower, 1 kohm sense resistors in the supplies, and the two together
# with gmin left at 1e-17 in the rerun
build/tolerance/done: build/sim/spec/table.md tolerance.sh
	bash tolerance.sh build/sim/spec/standby/ss_low_cold build/sim/spice build/tolerance build/copy
	touch $@
