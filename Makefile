# ------------------------------------------------------------------------------
# Makefile  Netlists, whole-circuit run and CI test of lo10g
# ------------------------------------------------------------------------------
LEAVES   := $(basename $(notdir $(wildcard leaf/*.spice)))
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON   ?= python3

.PHONY: all netlists rtl chain test check-env clean
.SECONDARY:

all: chain

check-env:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set"; exit 1; }
	@test -f "$(XSCHEMRC)" || { echo "error: no ihp-sg13g2 xschemrc under PDK_ROOT ($(PDK_ROOT))"; exit 1; }
	@for tool in xschem ngspice iverilog signoff; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH"; exit 1; }; done

# ---------------------------------------------------------------- schematics
xschem/%.sch: leaf/%.spice tools/typeset_schematic.py | check-env
	$(PYTHON) tools/typeset_schematic.py $< $@

build/netlist/%.spice: xschem/%.sch | check-env
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/netlist $*.sch >/dev/null
	@test -s $@ || { echo "error: xschem wrote no netlist for $*"; exit 1; }

netlists: $(LEAVES:%=build/netlist/%.spice)

# ---------------------------------------------------------------- logic
build/rtl/lo_cal: rtl/lo_cal.sv | check-env
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

rtl: build/rtl/lo_cal

# ---------------------------------------------------------------- whole-circuit run and CI test
chain: netlists rtl
	signoff sim signoff/lo10g.toml chain --corner tt --samples 0

test: netlists rtl
	$(PYTHON) -m pytest -q tests
	@echo "---------------- signoff/pending (open items, each with its reason)"
	@cat signoff/pending
	signoff run signoff/lo10g.toml

clean:
	rm -rf build
