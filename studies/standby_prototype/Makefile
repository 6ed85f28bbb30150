CORNERS := tt ss ff
DECKS := $(CORNERS:%=device_leakage_%) $(CORNERS:%=standby_%) $(CORNERS:%=sweep_%) mismatch_tt event_tt latch_ss
EXTRACTED := $(CORNERS:%=build/extracted_%.log)
NETLIST ?= $(abspath ../../build/extracted/tfs_pixel.spice)
export NETLIST
LOGS := $(DECKS:%=build/%.log)

.PHONY: all extracted summary clean

all: $(LOGS)

# ngspice reads .spiceinit from the working directory, so decks run from here
build/%.log: %.sp pixels.cir .spiceinit
	@mkdir -p build
	ngspice -b $< > $@ 2> build/$*.err

$(CORNERS:%=build/device_leakage_%.log): device_leakage.cir
$(CORNERS:%=build/standby_%.log): standby_circuit.cir standby_measure.cir
$(CORNERS:%=build/sweep_%.log) build/mismatch_tt.log: standby_circuit.cir

# Run signoff extract signoff/tfs_pixel.toml from the repository root first
extracted: $(EXTRACTED)

$(EXTRACTED): build/extracted_%.log: extracted_%.sp extracted.cir $(NETLIST) .spiceinit
	@mkdir -p build
	ngspice -b $< > $@ 2> build/extracted_$*.err

summary: $(LOGS)
	@grep -h "^corner\|^state_ok\|^i_gen\|^ratio\|^gmin_shift\|^worst_ratio\|^t_spike\|^v_threshold\|^t_set" $(LOGS)

clean:
	rm -rf build
