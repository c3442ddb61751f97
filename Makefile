# fourhaar build and benches

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PDK_ROOT
CONFIG := signoff/fourhaar.toml
CORNER ?= tt
PYTHON ?= python3

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(filter-out layout/common.tcl,$(wildcard layout/*.tcl)))

# Build what the configurations and netlists read from build/. A drawn block or leaf that a
# configuration names is built before any bench runs, and one with no source stops make.
BUILT := $(sort $(shell grep -rhoE 'build/(netlist|layout|rtl)/[A-Za-z0-9_]+[.](spice|gds|vvp)' \
  signoff records crossings spice))
BENCHES := tile tile_modes column_linearity settle_column settle_summing pixel_gain noise stability startup drivers \
  offset summing_gain model sequencer

.PHONY: all built netlists rtl readout check test signoff pending clean $(BENCHES:%=bench-%)

all: netlists rtl layout

built: $(BUILT)

netlists: $(NETLISTS)

# Netlist an xschem leaf as a subcircuit
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/$(@D) -N $(@F) $< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# Regenerate the stability deck from its case table
benches/stability.sp: tools/stability_deck.py
	$(PYTHON) $<

# Regenerate the modes deck from its image, its timeline and the loaded patterns
benches/tile_modes.sp: tools/tile_modes_deck.py scripts/tile_readout.py scripts/patterns.py
	$(PYTHON) $<

$(BENCHES:%=bench-%): bench-%: built
	signoff sim $(CONFIG) $* --corner $(CORNER) $(if $(GROUP),--at pattern_group=$(GROUP))

# Records too long for CI, from the model and from the transistors
RECORDS := records/fourhaar_records.toml

.PHONY: sweep read-twice model-walsh model-loaded

# Fit the model over a VTEST sweep of every coefficient at tt, from block runs at tt
sweep: built
	signoff sim $(RECORDS) sweep --corner tt -j 1 --out build/sweep
	@cat build/sweep/spec/sweep/tt/vtest_fit.rst
	@echo "plot: build/sweep/spec/sweep/tt/vtest_fit.png"

# Read one image twice on the transistors at tt, with no pixel reset between the reads
read-twice: built
	signoff sim $(RECORDS) read_twice --corner tt -j 1 --out build/read_twice

# The model against the transistors in test mode at tt, on the Walsh set's four pattern groups,
# three runs at once, and on one loaded pattern whose +1 pixels are reset three rows at once
MODEL_JOBS ?= 3

model-walsh: built
	signoff sim $(RECORDS) model_walsh --corner tt --at pattern_group=0,1,2,3 -j $(MODEL_JOBS) --out build/model_walsh
	@grep -H '^error_mv' build/model_walsh/spec/model_walsh/*/command.log

model-loaded: built
	signoff sim $(RECORDS) model_loaded --corner tt -j 1 --out build/model_loaded
	@grep -H '^error_mv' build/model_loaded/spec/model_loaded/*/command.log

# Read the test image at tt and plot the coefficients. Conversions before the tile
# bench's VAPS calibration stop (9.1 us) are the dark frame and are skipped.
TILE_WAVES := build/signoff/fourhaar.sim.tile/spec/tile/tt/tile.dat
READOUT_FROM := 9.1e-6

readout: built
	signoff sim $(CONFIG) tile --corner tt
	$(PYTHON) scripts/tile_readout.py $(TILE_WAVES) --from $(READOUT_FROM) --table
	$(PYTHON) scripts/plot_readout.py $(TILE_WAVES) build/readout.png --from $(READOUT_FROM) \
	  --title "tile at tt, extracted column stages"

test:
	$(PYTHON) -m pytest -q tests

# Run every configuration in signoff/, and fail after all have run if any failed
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The flow bench keeps one finished flow for all corners, and the model bench one set of block runs
# for all pattern groups of a corner; start every signoff run without them
signoff: built
	@rm -rf build/flow build/model_blocks
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@cat signoff/pending

check: netlists rtl layout built test signoff pending

clean:
	rm -rf build

# Stage layouts and the OTA cell, drawn by Magic scripts and written as GDS with the kit's cifoutput
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout: $(LAYOUTS)

# Magic exits 0 even when the script stops early, so the GDS is removed first and checked after
build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/$*.log 2>&1
	@test -s $@ || { tail -20 $(@D)/$*.log; echo "magic wrote no $@"; exit 1; }
	@grep '^$*:' $(@D)/$*.log

# Every stage places the OTA cell, which it reads from build/layout
$(filter-out build/layout/ota.gds,$(LAYOUTS)): build/layout/ota.gds

layout-png: build/layout/column_amp.gds build/layout/summing_amp.gds
	$(PYTHON_EXE) tools/layout_png.py build/layout/column_amp.gds doc/column_amp_layout.png
	$(PYTHON_EXE) tools/layout_png.py build/layout/summing_amp.gds doc/summing_amp_layout.png

# Sequencer for d_cosim (Icarus)
RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv

rtl: build/rtl/sequencer.vvp

# The wrapper must be the only root, because ivlng takes the first top-level module's ports
build/rtl/sequencer.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ $(RTL)

# Read the Walsh set and the loaded patterns at ss_cold and ff_hot, two runs side by side. CI
# reads them at tt only, because three runs of this length do not fit its time on 8 cores.
MODES_CORNERS_DIR := build/tile_modes_corners

.PHONY: tile-modes-corners

tile-modes-corners: built
	signoff sim $(CONFIG) tile_modes --corner ss_cold,ff_hot -j 2 --out $(MODES_CORNERS_DIR)
	@for corner in ss_cold ff_hot; do \
	  echo "$$corner:"; \
	  grep -hE '^(vaps_v|walsh_error_mv|pattern_error_mv|flag_errors) = ' \
	    $(MODES_CORNERS_DIR)/spec/tile_modes/$$corner/run.log $(MODES_CORNERS_DIR)/spec/tile_modes/$$corner/post.log; \
	done

# Crossed corners, run once outside CI. Every run writes a log whatever its outcome,
# so a failed simulation still reaches the table.
CROSSINGS_CONFIG := crossings/fourhaar_crossings.toml
CROSSINGS_DIR := build/crossings
CROSSING_CORNERS := ss_hot_low ff_hot_low ff_cold_high tt_wcs tt_bcs
COLUMN_BENCHES := column_linearity settle_column settle_summing stability
OTHER_BENCHES := startup drivers
CROSSING_LOGS := $(foreach bench,$(COLUMN_BENCHES),$(CROSSING_CORNERS:%=$(CROSSINGS_DIR)/$(bench).%.log)) \
  $(CROSSINGS_DIR)/tile.vaps_low.log $(CROSSINGS_DIR)/tile.vaps_high.log \
  $(foreach bench,$(OTHER_BENCHES),$(CROSSING_CORNERS:%=$(CROSSINGS_DIR)/$(bench).%.log))

.PHONY: crossings crossing-runs

crossings: built
	$(MAKE) -j3 crossing-runs
	$(PYTHON) scripts/crossings_table.py $(CROSSING_LOGS) > $(CROSSINGS_DIR)/table.rst
	@cat $(CROSSINGS_DIR)/table.rst

crossing-runs: $(CROSSING_LOGS)

# Name each log BENCH.CROSSING. The tile runs shift VAPS at tt in place of a crossing.
CROSSING_ARGS = --corner $(subst .,,$(suffix $*))
$(CROSSINGS_DIR)/tile.vaps_low.log: CROSSING_ARGS = --corner tt --at vaps_offset=-0.03
$(CROSSINGS_DIR)/tile.vaps_high.log: CROSSING_ARGS = --corner tt --at vaps_offset=0.03

# Record the tree and the column_amp wire loads just before each run, then the outcome and times
$(CROSSINGS_DIR)/%.log:
	@mkdir -p $(@D)
	@echo "crossing $*: started"
	@{ command="signoff sim $(CROSSINGS_CONFIG) $(basename $*) $(CROSSING_ARGS) -j 1 --out $(CROSSINGS_DIR)/$*"; \
	  echo "command: $$command"; \
	  echo "tree: $$(git rev-parse --short HEAD) with $$(git --no-optional-locks status --porcelain --untracked-files=no | wc -l) changed files"; \
	  echo "column_amp wire loads: $$(grep -c cw_ spice/column_amp.spice)"; \
	  TIMEFORMAT='times: %R s wall, %U s user'; \
	  time $$command 2>&1; \
	  echo "exit: $$?"; } > $@.part 2>&1
	@mv $@.part $@
	@echo "crossing $*: $$(grep -E '^(exit|times):' $@ | tr '\n' ' ')"
