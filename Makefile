SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
ROOT := $(abspath .)
CELLS := fm_bitcell fm_header fm_column fm_dac
NETDIR := build/netlist
XSCHEM_HOME := $(ROOT)/build/xschem_home
SEED ?= 3
PYTHON ?= python3
# glibc's malloc asks for transparent huge pages in every tool that make starts: ngspice's decks run the same
# arithmetic 11% faster alone and 15% faster eight at a time (fewer TLB misses over the kit's per-instance
# mismatch models; benches/macro_bench.py sets it for its own ngspice runs as well)
export GLIBC_TUNABLES := glibc.malloc.hugetlb=1

.PHONY: all build lef netlist models rtl levels-check typical corners array-mc margin-scan check pytest signoff \
        layout gds crossings flow model-check datasheet bitcell-mc-1000 model-check-8 clean

all: build

build: netlist models rtl levels-check layout

# The kit's p-well junction without its series resistance (spice/gen_junctions.py says why); not committed.
models: build/models/fm_junctions.spice

build/models/fm_junctions.spice: spice/gen_junctions.py
	$(PYTHON) spice/gen_junctions.py $@

netlist: $(CELLS:%=$(NETDIR)/%.spice)

# Leaf netlists come from the schematics; they are never committed. fm_bitcell's p-well diodes use
# fm_pw2dn from build/models/fm_junctions.spice, listed beside its netlist in signoff/fleckmap.toml.
$(NETDIR)/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(NETDIR) $(XSCHEM_HOME)/.xschem
	cd xschem && HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(ROOT)/$(NETDIR) -N $*.spice $*.sch >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# The controller for d_cosim: the production strobe and the late strobe of the read-time bench (R6).
rtl: build/rtl/fm_ctrl_cosim.vvp build/rtl/fm_ctrl_cosim_late.vvp

build/rtl/fm_ctrl_cosim.vvp: rtl/fm_ctrl.sv rtl/fm_ctrl_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/fm_ctrl.sv rtl/fm_ctrl_cosim.sv

build/rtl/fm_ctrl_cosim_late.vvp: rtl/fm_ctrl.sv rtl/fm_ctrl_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Pfm_ctrl_cosim.STB_AT=56 -o $@ rtl/fm_ctrl.sv rtl/fm_ctrl_cosim.sv

# The SPICE levels are generated; the committed files must equal what the generator writes.
levels-check:
	$(PYTHON) spice/gen_levels.py --check

# --- the specification's targets (section 2) ----------------------------------------------------

# All 16 rows at tt, one fixed mismatch instance (seed 1): the map and its ones fraction.
typical: build
	$(PYTHON) benches/run_read.py typical --corner tt --seed 1

# Enrollment and the four extremes at every corner (the flips bench), as a table of flips.
corners: build
	$(PYTHON) benches/run_read.py corners

# One mismatch instance of the whole array at tt: make array-mc SEED=N.
array-mc: build
	$(PYTHON) benches/run_read.py array-mc --corner tt --seed $(SEED)

# The margin scan at tt (seed 1): its mask and weak fraction.
margin-scan: build
	$(PYTHON) benches/run_read.py margin-scan --corner tt --seed 1

# The array and the periphery leaves drawn in Magic: DRC, LVS, wells, the DAC's resistors, pictures
# (layout/run.sh), then signoff's extraction, which the make targets' reads simulate (signoff run makes its own).
layout: netlist
	bash layout/run.sh
	signoff extract signoff/fleckmap.toml fm_array

# Drawing only (no checks): the array, the leaves and fm_macro's GDS and LEF; also the build of a planted
# layout fault (tests/faults/), whose catch is signoff's own DRC and LVS.
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
gds:
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) $(ROOT)/layout/fm_array.tcl </dev/null >draw.log 2>&1
	@test -s build/layout/fm_array.gds || { echo "make gds: no GDS (build/layout/draw.log)"; exit 1; }
	for c in fm_header fm_column fm_dac fm_macro; do \
	  (cd build/layout && $(MAGIC) $(ROOT)/layout/$$c.tcl </dev/null >draw_$$c.log 2>&1); \
	  test -s build/layout/$$c.gds || { echo "make gds: no $$c.gds (build/layout/draw_$$c.log)"; exit 1; }; \
	done

lef: gds
	@test -s build/layout/fm_macro.lef || { echo "make lef: no build/layout/fm_macro.lef"; exit 1; }
	@echo "build/layout/fm_macro.gds and build/layout/fm_macro.lef"

# The block benches once at the crossing corners, outside CI (docs/crossings.md).
crossings: netlist models
	signoff run signoff/crossings/crossings.toml --only spec -j 2

# The model against the transistors at tt, samples 1 and 2 (the model bench: fit, 64 model arrays,
# transistor scan of the sample's seed).
model-check: build
	@rm -rf build/model-check
	signoff sim signoff/fleckmap.toml model --corner tt --samples 2 -j 2 --out build/model-check
	@for s in 1 2; do log=build/model-check/spec/model/tt_sample_$$s/command.log; echo "sample $$s:"; \
	  grep -E '^(model_weak_pct|scan_weak_pct|weak_error_pp) = ' $$log || \
	  { echo "make model-check: no figures in $$log"; exit 1; }; done

# R4: the bitcell Monte Carlo on 1040 cells a sample at tt (CI runs 208); its record is docs/bitcell_mc_1000.md.
bitcell-mc-1000: netlist models
	@rm -rf build/bitcell-mc-1000
	@rc=0; BITCELL_MC_ROWS=65 signoff sim signoff/fleckmap.toml bitcell_mc --corner tt --samples 2 -j 2 \
	  --out build/bitcell-mc-1000 || rc=$$?; \
	for s in 1 2; do log=build/bitcell-mc-1000/spec/bitcell_mc/tt_sample_$$s/command.log; \
	  echo "sample $$s:"; grep -E '^(offset_sigma_mv|offset_mean_mv|offset_mean_over_sigma) = ' $$log || \
	  { echo "make bitcell-mc-1000: no figures in $$log"; exit 1; }; done; \
	echo "signoff sim exited $$rc (1: a row outside its limits, judged above)"

# R10: the model bench over 8 seeds at tt, all at once (a fit and a transistor scan each, about 25 minutes of
# CPU); its record is docs/model_check.md.
model-check-8: build
	@rm -rf build/model-check-8
	@rc=0; signoff sim signoff/fleckmap.toml model --corner tt --samples 8 -j 8 --out build/model-check-8 \
	  || rc=$$?; \
	for s in 1 2 3 4 5 6 7 8; do log=build/model-check-8/spec/model/tt_sample_$$s/command.log; \
	  echo "sample $$s:"; grep -E '^(model_weak_pct|scan_weak_pct|weak_error_pp) = ' $$log || \
	  { echo "make model-check-8: no figures in $$log"; exit 1; }; done; \
	echo "signoff sim exited $$rc (1: a row outside its limits, judged above)"

# docs/datasheet.md and its plots from the last `signoff run signoff/fleckmap.toml` (or `make check`);
# commit them with the generator. On a clean clone it runs `make signoff` first (about 90 minutes).
datasheet:
	@test -f build/signoff/fleckmap/spec/values.csv || $(MAKE) signoff
	$(PYTHON) docs/gen_datasheet.py build/signoff/fleckmap/spec

# fm_ctrl through the kit's stock OpenROAD flow, routed and timed at two corners in build/flow (flow/run.sh).
flow:
	bash flow/run.sh

# --- the check that CI runs ------------------------------------------------------------------------

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/. The macro's run sets CI's time, so it starts first; the small block
# configurations run beside it, one at a time and one job each, and its log is printed when it ends. -j 10
# on 8 cores: all ten flips runs start at once (at -j 9 the tenth, fs sample 2, started 43 minutes in and
# ended the spec, CI run of 2026-12-25 00:44). Memory: ten macro decks of 1.78 to 1.86 GB and fm_array's
# one array_load deck of 1.22 GB came to 20.3 GB of the machine's 23.5 (trial, 02:50); its three decks at
# once would add 2.4 GB, and beside another run's decks (02:13) the kernel killed macro decks. With the
# tied dummy FETs left out a read deck holds 1.65 GB (scratch run, 2026-12-26 00:58).
signoff: build
	@mkdir -p build; rc=0; \
	signoff run -j 10 signoff/fleckmap.toml > build/signoff_fleckmap.out 2>&1 & macro=$$!; \
	$(if $(WITH_PYTEST),echo "== pytest (beside the macro's run)"; $(PYTHON) -m pytest -q tests || rc=1;) \
	for c in $$(ls signoff/*.toml | grep -v -e '\.limits\.toml$$' -e '/fleckmap\.toml$$'); do \
	  echo "== signoff run -j 1 $$c"; signoff run -j 1 $$c || rc=1; \
	done; \
	wait $$macro || rc=1; echo "== signoff run signoff/fleckmap.toml"; cat build/signoff_fleckmap.out; exit $$rc

# pytest runs beside the macro's sign-off, before the small configurations (77 s of CI's time otherwise)
check: build
	@$(MAKE) --no-print-directory signoff WITH_PYTEST=1
	$(PYTHON) docs/gen_datasheet.py build/signoff/fleckmap/spec --out build/datasheet
	@echo "== signoff/pending (open items, printed by make check)"; cat signoff/pending

clean:
	rm -rf build spec
