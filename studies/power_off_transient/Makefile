CORNERS := tt ss ff
PDK_ROOT ?= /opt/pdk
PYTHON := $(abspath ../../build/venv/bin/python)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# power_off.cir includes $ROOT/benches/aer.cir, as in signoff's runs
export ROOT := $(abspath ../..)

# CURRENT LAYOUT
# Run signoff extract signoff/tfs_pixel.toml from the repository root first
NETLIST ?= $(abspath ../../build/extracted/tfs_pixel.spice)
CURRENT := $(CORNERS:%=build/current/settings_%.log)

# LAYOUT OF E1DA5D9
# Probe labels over the middle of their tracks, extracted with parasitics = "rc"
OLD := build/e1da5d9
OLD_NETLIST := $(abspath $(OLD)/tfs_pixel.spice)
OLD_LOGS := $(CORNERS:%=$(OLD)/settings_%.log) $(CORNERS:%=$(OLD)/standby_%.log)

.PHONY: all old summary clean

all: $(CURRENT)

old: $(OLD_LOGS)

# ngspice reads .spiceinit from the working directory, so decks run from here
build/current/settings_%.log: settings_%.sp settings.cir ../../benches/power_off.cir ../../benches/aer.cir $(NETLIST) .spiceinit
	@mkdir -p build/current
	NETLIST=$(NETLIST) ngspice -b $< > $@ 2> build/current/settings_$*.err

$(OLD)/settings_%.log: settings_%.sp settings.cir ../../benches/power_off.cir ../../benches/aer.cir $(OLD_NETLIST) .spiceinit
	NETLIST=$(OLD_NETLIST) ngspice -b $< > $@ 2> $(OLD)/settings_$*.err

$(OLD)/standby_%.log: ../standby_prototype/extracted_%.sp ../standby_prototype/extracted.cir $(OLD_NETLIST)
	cd ../standby_prototype && NETLIST=$(OLD_NETLIST) ngspice -b extracted_$*.sp > $(CURDIR)/$@ 2> $(CURDIR)/$(OLD)/standby_$*.err

$(OLD_NETLIST):
	rm -rf $(OLD)/tree && mkdir -p $(OLD)/tree
	git -C ../.. archive e1da5d9 | tar -x -C $(OLD)/tree
	sed -i 's/^ports = .*/&\nparasitics = "rc"/' $(OLD)/tree/signoff/tfs_pixel.toml
	cd $(OLD)/tree && PYTHONPATH=src $(PYTHON) -m aralia layout tfs_pixel --out build
	cd $(OLD)/tree && CELL=tfs_pixel BUILD=build magic -dnull -noconsole -rcfile $(MAGICRC) tcl/write_cell.tcl </dev/null
	cd $(OLD)/tree && PYTHONPATH=src $(PYTHON) -m aralia netlist tfs_pixel --out build
	cd $(OLD)/tree && signoff extract signoff/tfs_pixel.toml
	cp $(OLD)/tree/build/extracted/tfs_pixel.spice $@

summary:
	@for log in $(wildcard build/*/settings_*.log); do \
		echo "$$log"; \
		grep -E "^setting|^Transient (iterations|timepoints)" $$log | paste - - -; \
	done
	@grep -H "i_gen2\|gmin_shift" $(wildcard $(OLD)/standby_*.log) /dev/null

clean:
	rm -rf build
