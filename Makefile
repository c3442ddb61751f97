# fourhaar build and benches

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PDK_ROOT
CONFIG := signoff/fourhaar.toml
CORNER ?= tt
PYTHON ?= python3

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := pixel ota transmission_gate level_shifter delay_cell bias_network drain_select gain_driver
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
BENCHES := tile column_linearity settle_column settle_summing pixel_gain noise stability startup drivers

.PHONY: all netlists rtl readout check test signoff pending clean $(BENCHES:%=bench-%)

all: netlists rtl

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

$(BENCHES:%=bench-%): bench-%: netlists rtl
	signoff sim $(CONFIG) $* --corner $(CORNER)

# Read the test image at tt and plot the coefficients. Conversions before the tile
# bench's VAPS calibration stop (9.1 us) are the dark frame and are skipped.
TILE_WAVES := build/signoff/fourhaar.sim.tile/spec/tile/tt/tile.dat
READOUT_FROM := 9.1e-6

readout: netlists rtl
	signoff sim $(CONFIG) tile --corner tt
	$(PYTHON) scripts/tile_readout.py $(TILE_WAVES) --from $(READOUT_FROM) --table
	$(PYTHON) scripts/plot_readout.py $(TILE_WAVES) build/readout.png --from $(READOUT_FROM) \
	  --title "tile at tt, schematic"

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists rtl
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

check: netlists rtl test signoff pending

clean:
	rm -rf build

# Sequencer for d_cosim (Icarus)
RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv

rtl: build/rtl/sequencer.vvp

# The wrapper must be the only root, because ivlng takes the first top-level module's ports
build/rtl/sequencer.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ $(RTL)
