# fleckmap: build from source, run the benches, and check.
SHELL := /bin/bash
ROOT := $(abspath .)
CELLS := fm_bitcell fm_header fm_column fm_dac
NETDIR := build/netlist
XSCHEM_HOME := $(ROOT)/build/xschem_home

.PHONY: netlist
netlist: $(CELLS:%=$(NETDIR)/%.spice)

# Leaf netlists come from the schematics; they are never committed.
$(NETDIR)/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(NETDIR) $(XSCHEM_HOME)/.xschem
	cd xschem && HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(ROOT)/$(NETDIR) -N $*.spice $*.sch >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }
