DECKS := handshake_naive handshake_fixed
LOGS := $(DECKS:%=build/%.log)

.PHONY: all summary clean

all: $(LOGS)

# ngspice reads .spiceinit from the working directory, so decks run from here
build/%.log: %.sp array.cir ../standby_prototype/pixels.cir .spiceinit
	@mkdir -p build
	ngspice -b $< > $@ 2> build/$*.err

summary: $(LOGS)
	@grep -h "^rule" $(LOGS)

clean:
	rm -rf build
