# Layout of the QVCO core

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CORE_GDS := build/layout/qvco_core.gds
CORE_PEX := build/layout/qvco_core.pex.spice

PYTHON_EXE ?= python3
CORE_PLOT := doc/qvco_core_layout.png

.PHONY: layout layout-plot

all: layout

layout: $(CORE_GDS) $(CORE_PEX)

# Draw the core from the kit's device generators, Magic in batch
# The script writes the GDS last, so a script error leaves no GDS behind.
$(CORE_GDS): layout/qvco_core.tcl mk/layout.mk
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/qvco_core.tcl </dev/null
	@test -s $@ || { echo "layout: no $@" >&2; exit 1; }

# LVS netlist of the core, in the kit symbols' LVS form (the varactor's
# 140 units are written as m = 140 rather than as its model's VM)
CORE_LVS := build/lvs/qvco_core.spice

layout: $(CORE_LVS)

$(CORE_LVS): xschem/qvco_core.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_netlist 1' \
	  -o $(@D) -N qvco_core.spice $<
	@test -s $@

# Extracted netlist with wiring capacitance, the one the core's bench simulates
$(CORE_PEX): $(CORE_GDS) layout/extract.tcl
	@rm -f $@ $(CORE_PEX_UNITS)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl </dev/null
	@test -s $@ || { echo "layout: no $@" >&2; exit 1; }

# The same extraction and LVS netlist with each varactor's units as its model's vm,
# which spreads the mismatch over the units; the macro's benches simulate this pair
CORE_PEX_UNITS := build/layout/qvco_core.units.pex.spice
CORE_LVS_UNITS := build/lvs/qvco_core.units.spice

layout: $(CORE_PEX_UNITS) $(CORE_LVS_UNITS)

$(CORE_PEX_UNITS): $(CORE_PEX)
	@test -s $@ || { echo "layout: no $@" >&2; exit 1; }

$(CORE_LVS_UNITS): $(CORE_LVS)
	sed -E '/sky130_fd_pr__cap_var/ s/ m=([0-9]+)/ vm=\1/' $< > $@
	@test "$$(grep -c ' vm=' $@)" = "$$(grep -c sky130_fd_pr__cap_var $@)" || { echo "layout: a varactor of $@ has no vm" >&2; exit 1; }

# Layout plot for the documents, committed; needs Python with the klayout module
layout-plot: $(CORE_GDS)
	$(PYTHON_EXE) doc/plot_layout.py $(CORE_GDS) $(CORE_PLOT) --width 1400
