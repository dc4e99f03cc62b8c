SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= func
CORNER ?= tt

.PHONY: main bench layout render crossings m1-share plots datasheet test clean

main: layout
	$(SIGNOFF) sim signoff/lna.toml func --corner tt

bench: layout
	$(SIGNOFF) sim signoff/lna.toml $(BENCH) --corner $(CORNER)

# Old .mag files would be loaded in place of the new cells, so they go first.
layout:
	mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@# Magic exits 0 after an error in its script.
	@! grep -A3 "^Error" build/layout/magic.log
	$(PYTHON_EXE) layout/extblock.py build/layout/lna_core.gds lna_core
	$(PYTHON_EXE) layout/paths.py build/layout/lna_core.drawn_paths build/layout/lna_core.gds lna_core build/layout/lna_core.paths

render: layout
	$(PYTHON_EXE) layout/render.py build/layout/lna_core.gds lna_core doc/lna_core.png

# Each block's shortest bench at the crossings of the specification's ranges, once,
# outside CI. The output is kept as a recorded run.
CROSSINGS := ss_cold ff_hot_lo_wcs ff_hot_lo_bcs ss_cold_hi fs sf tt_hot_lo_wcs tt_lo_wcs tt_bcs tt_wcs
crossings: layout
	mkdir -p doc/runs
	@# Every corner runs even after a miss, so the record is whole; the target fails at the end.
	{ echo "Recorded by make crossings: signoff sim crossings/lna_crossings.toml on the extracted core"; \
	  status=0; \
	  for corner in $(CROSSINGS); do for bench in ac_hp bias; do \
	    $(SIGNOFF) sim crossings/lna_crossings.toml $$bench --corner $$corner || status=1; \
	  done; done; exit $$status; } > doc/runs/crossings.txt 2>&1

# M1's share of the output noise at tt by both of noise_hp's methods, its own devices
# and the injected probe, on the schematic view (where both hold the same cells) and on
# the extracted core. Kept as a recorded run, outside CI.
m1-share: layout
	mkdir -p doc/runs
	{ echo "Recorded by make m1-share: signoff sim signoff/lna.toml noise_hp at tt, schematic view, then extracted core"; \
	  $(SIGNOFF) sim signoff/lna.toml noise_hp --corner tt --samples 0 --schematic && \
	  $(SIGNOFF) sim signoff/lna.toml noise_hp --corner tt --samples 0; } > doc/runs/m1_share.txt 2>&1

# Wire and via resistance of the drawn core, outside CI: ac_hp, sp_hp, noise_hp and
# noise_lp at tt and ss_hot on Magic's RC extraction and on the capacitance-only view,
# and the resistance of the critical paths, kept as a recorded run.
.PHONY: rc
RC_JOBS ?= 2
rc: layout
	SIGNOFF=$(SIGNOFF) tclsh scripts/runs/rc.tcl $(RC_JOBS)

# Cumulative antenna ratio of every gate net of the drawn core at each metal, from the
# kit's deck with its ratios set to 0 in a copy of its folder. Kept as a recorded run,
# outside CI.
.PHONY: antenna-ratios
antenna-ratios: layout
	mkdir -p doc/runs
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) scripts/runs/antenna_ratios.py build/layout/lna_core.gds lna_core doc/runs/antenna_ratios.txt

# Curves for the datasheet at tt on the extracted core, outside CI, one bench at a time.
PLOT_BENCHES := gain_curves s11_curves nf_curves
plots: layout
	@command -v gnuplot >/dev/null || { export DEBIAN_FRONTEND=noninteractive; \
	  apt-get install -y --no-install-recommends gnuplot-nox >/dev/null 2>&1 || \
	  { apt-get update >/dev/null && apt-get install -y --no-install-recommends gnuplot-nox >/dev/null; }; }
	for bench in $(PLOT_BENCHES); do $(SIGNOFF) sim plots/lna_plots.toml $$bench --corner tt || exit 1; done
	tclsh scripts/doc/plots.tcl

# Tables from the values that signoff run leaves in build/signoff (make test first).
datasheet:
	PYTHON_EXE=$(PYTHON_EXE) tclsh scripts/doc/datasheet.tcl

test: layout
	tclsh tests/all.tcl
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# The compression benches at tt with each level held 50 ns, beside their own short runs,
# kept as a recorded run outside CI. It takes about 25 minutes.
.PHONY: compress-long
compress-long: layout
	mkdir -p doc/runs
	SIGNOFF=$(SIGNOFF) tclsh scripts/runs/compress_long.tcl 50 doc/runs/compress_long.txt

# REAL-NUMBER MODEL
MODEL_SOURCES := model/lna_params.sv model/lna_input.sv model/lna.sv model/lna_tb.sv
MODEL_BUILD ?= build/model
PARAMS := build/signoff/lna.sim.model/spec/model/$(CORNER)/model_params.txt

.PHONY: model model-iip3

model:
	mkdir -p $(MODEL_BUILD)
	verilator --binary --timing -j 2 --Mdir $(MODEL_BUILD) -o lna_tb --top-module lna_tb $(MODEL_SOURCES)

# The sweep is kept as a recorded run, outside CI. Its parameters come from the model
# bench at CORNER on the extracted core.
model-iip3: model layout
	$(SIGNOFF) sim signoff/lna.toml model --corner $(CORNER)
	mkdir -p doc/runs
	tclsh scripts/runs/model_iip3.tcl $(MODEL_BUILD)/lna_tb $(PARAMS) $(CORNER) doc/runs/model_iip3.txt

clean:
	rm -rf build
