SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= func
CORNER ?= tt

.PHONY: main bench test clean

main:
	$(SIGNOFF) sim signoff/lna.toml func --corner tt

bench:
	$(SIGNOFF) sim signoff/lna.toml $(BENCH) --corner $(CORNER)

test:
	tclsh tests/all.tcl
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
