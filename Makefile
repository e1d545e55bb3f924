# ============================================================================
# Makefile: netlists, logic model and sign-off for WIGMAT
# ============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC  = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XHOME     = $(CURDIR)/build/xschem-home
PYTHON   ?= python3
MAGICRC   = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC     = magic -dnull -noconsole -rcfile $(MAGICRC)

LEAVES    = wigmat_split wigmat_limiter wigmat_gilbert wigmat_latch wigmat_bias wigmat_bank
LEVELS    = wigmat_core wigmat_top
NETLISTS  = $(patsubst %,build/netlist/%.spice,$(LEAVES) $(LEVELS))

LOAD_R   ?= 63
LOAD_X   ?= 83
FREQ     ?= 900e6

DRAWN     = wigmat_split wigmat_limiter wigmat_gilbert wigmat_latch wigmat_bias

.PHONY: all netlists logic layout block loop crossings mismatch drive png flow model plots test signoff clean

all: netlists logic layout

netlists: $(NETLISTS)

# xschem needs a writable HOME with .xschem, and ten runs in one second
# need the memory undo buffer.
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/netlist $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem" \
	  -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@grep -q "^\.subckt $* " $@ || { cat build/netlist/$*.log; echo "no subcircuit in $@"; rm -f $@; exit 1; }

# the drawn core's schematic for LVS: its blocks, then the core itself
build/netlist/wigmat_core_lvs.spice: $(patsubst %,build/netlist/%.spice,$(DRAWN) wigmat_core)
	cat $^ > $@

# ============================================================================
# Layout: Magic by script, into build/ only
# ============================================================================
# Generated device cells are kept in memory and written only into the GDS,
# because a stale .mag of a generated cell in the run folder is read back
# in place of a new one.
layout: build/layout/wigmat_core.gds build/netlist/wigmat_core_lvs.spice build/extracted/wigmat_core_merged.spice

build/layout/wigmat_core.gds: $(wildcard layout/*.tcl)
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/wigmat_core.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/magic.log; echo "no GDS written"; exit 1; }

# The sign-off's own extraction and match, with the parallel units of each
# device merged for simulation: the core is drawn from one-finger units, and
# ngspice spends seven times the CPU on them unmerged.
build/extracted/wigmat_core_merged.spice: build/layout/wigmat_core.gds build/netlist/wigmat_core_lvs.spice tools/merge_parallel.py
	signoff extract signoff/wigmat_core.toml wigmat_core
	$(PYTHON) tools/merge_parallel.py build/extracted/wigmat_core.spice $@

# Picture of the drawn core for the docs, outside CI: KLayout's Python
png: build/layout/wigmat_core.gds
	$(PYTHON_EXE) tools/layout_png.py $< doc/layout_core.png

# one block alone, while drawing: make block BLOCK=wigmat_latch RUN=build/run-x
BLOCK ?= wigmat_latch
RUN   ?= build/run-$(BLOCK)
block:
	rm -rf $(RUN)/layout && mkdir -p $(RUN)/layout
	cd $(RUN)/layout && WIGMAT_BLOCK=$(BLOCK) $(MAGIC) $(CURDIR)/layout/block.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s $(RUN)/layout/$(BLOCK).gds || { tail -20 $(RUN)/layout/magic.log; echo "no GDS written"; exit 1; }

logic: build/ctrl.vvp

# The counter through the stock OpenROAD flow; rewrites the logic current
# that the loop benches add to their supply figure.
flow:
	bash flow/run.sh --write-current

build/ctrl.vvp: rtl/wigmat_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# The model over |G| 0.1 to 0.6 and the band, from its block runs at tt,
# then the datasheet's curves, which also read the last sign-off run.
model: all
	signoff sim signoff/wigmat.toml model --corner tt --out build/model
	$(PYTHON) -m wigmat.model sweep build/model/spec/model/tt/parameters.json --table doc/model_error.csv
	$(MAKE) plots

plots:
	$(PYTHON) tools/datasheet_plots.py --signoff build/signoff/wigmat --model doc/model_error.csv --out doc

loop: all
	$(PYTHON) -m wigmat.loop --resistance $(LOAD_R) --reactance $(LOAD_X) --freq $(FREQ)

# Block benches at the crossings of the ranges, outside CI. signoff ends in
# FAIL (exit 1) when a row misses there, which the table records; an ERROR
# (exit 2) or a crash still stops the rule.
crossings: all
	signoff run crossings/wigmat_crossings.toml || [ $$? -eq 1 ]
	$(PYTHON) -m wigmat.crossings crossings/wigmat_crossings.toml \
	  build/signoff/wigmat_crossings/spec/values.csv --out build/crossings.md

MISMATCH_CORNERS ?= tt,ss_cold,ss_hot,ff_hot
MISMATCH_FREQS   ?= 850e6,950e6
MISMATCH_GAMMAS  ?= -0.6,-0.2,0.2,0.6
MISMATCH_SAMPLES ?= 20
MISMATCH_JOBS    ?= 8
MISMATCH_OUT     ?= build/zc_mismatch

# Mismatch of the zc bench over corners, band edges and loads, outside CI.
# A missed limit goes into the table; a failed, undecided or unread run
# stops the rule. --gammas= keeps its equals sign, because argparse takes a
# leading -0.6 for an option.
mismatch: all
	$(PYTHON) -m wigmat.mismatch --corners $(MISMATCH_CORNERS) --freqs $(MISMATCH_FREQS) \
	  --gammas=$(MISMATCH_GAMMAS) --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out $(MISMATCH_OUT)

DRIVE_CORNERS ?= tt ss_hot ff_hot
DRIVE_OUT     ?= build/drive
DRIVE_SWEEP    = --at rsrc=1290,400,150 --at sharp=3.1,1 --at group=1,2

# The Gilbert cell's null against the drive of its B input, both half-cells
# together and each alone, outside CI. The half-cell runs start with a
# longer reference segment, which settles at ff_hot.
drive: netlists
	$(PYTHON) -m wigmat.drive halves build/netlist/wigmat_gilbert.spice $(DRIVE_OUT)
	for corner in $(DRIVE_CORNERS); do \
	  signoff sim drive/wigmat_drive.toml gilbert_drive --corner $$corner $(DRIVE_SWEEP) \
	    --out $(DRIVE_OUT)/$${corner}_both || exit 1; \
	  for half in aq bq; do \
	    signoff sim drive/wigmat_drive.toml gilbert_drive --corner $$corner $(DRIVE_SWEEP) --at lead=80e-9 \
	      -D gilbert=$(DRIVE_OUT)/wigmat_gilbert_$$half.spice --out $(DRIVE_OUT)/$${corner}_$$half || exit 1; \
	  done; \
	done
	$(PYTHON) -m wigmat.drive table $(foreach c,$(DRIVE_CORNERS),$(c)=$(DRIVE_OUT)/$(c)_both $(c)=$(DRIVE_OUT)/$(c)_aq $(c)=$(DRIVE_OUT)/$(c)_bq) \
	  > $(DRIVE_OUT)/table.md

test: all
	signoff run signoff/wigmat.toml
	signoff run signoff/wigmat_core.toml
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
