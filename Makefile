SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= func
CORNER ?= tt

.PHONY: main bench layout render test clean

main:
	$(SIGNOFF) sim signoff/lna.toml func --corner tt

bench:
	$(SIGNOFF) sim signoff/lna.toml $(BENCH) --corner $(CORNER)

# Old .mag files would be loaded in place of the new cells, so they go first.
layout:
	mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@# Magic exits 0 after an error in its script.
	@! grep -A3 "^Error" build/layout/magic.log
	$(PYTHON_EXE) layout/extblock.py build/layout/lna_core.gds lna_core

render: layout
	$(PYTHON_EXE) layout/render.py build/layout/lna_core.gds lna_core doc/lna_core.png

test: layout
	tclsh tests/all.tcl
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
