# ============================================================================
# Makefile: netlists, logic model and sign-off for WIGMAT
# ============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC  = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XHOME     = $(CURDIR)/build/xschem-home
PYTHON   ?= python3

LEAVES    = wigmat_split wigmat_limiter wigmat_gilbert wigmat_latch wigmat_bias wigmat_bank
LEVELS    = wigmat_core wigmat_top
NETLISTS  = $(patsubst %,build/netlist/%.spice,$(LEAVES) $(LEVELS))

LOAD_R   ?= 63
LOAD_X   ?= 83
FREQ     ?= 900e6

.PHONY: all netlists logic loop test signoff clean

all: netlists logic

netlists: $(NETLISTS)

# xschem needs a writable HOME with .xschem, and ten runs in one second
# need the memory undo buffer.
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/netlist $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem" \
	  -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@grep -q "^\.subckt $* " $@ || { cat build/netlist/$*.log; echo "no subcircuit in $@"; rm -f $@; exit 1; }

logic: build/ctrl.vvp

build/ctrl.vvp: rtl/wigmat_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

loop: all
	$(PYTHON) -m wigmat.loop --resistance $(LOAD_R) --reactance $(LOAD_X) --freq $(FREQ)

test: all
	signoff run signoff/wigmat.toml
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
