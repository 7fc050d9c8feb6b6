# ------------------------------------------------------------------------------
# Makefile  Netlists, whole-circuit run and CI test of lo10g
# ------------------------------------------------------------------------------
LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON   ?= python3

.PHONY: all netlists rtl chain test check-env clean layout layout-rules layout-plot plots logic-bench logic-reset flow crossings
.SECONDARY:

all: chain

check-env:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set"; exit 1; }
	@test -f "$(XSCHEMRC)" || { echo "error: no ihp-sg13g2 xschemrc under PDK_ROOT ($(PDK_ROOT))"; exit 1; }
	@for tool in xschem ngspice iverilog magic signoff; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH"; exit 1; }; done

# ---------------------------------------------------------------- schematics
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

logic-bench: rtl
	$(PYTHON) -m lo10g.logic_bench build/logic_bench

logic-reset: rtl
	$(PYTHON) -m lo10g.logic_reset build/logic_reset

flow:
	bash benches/logic_flow.sh build/flow

# ---------------------------------------------------------------- layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

build/layout/vco_core.gds: layout/vco_core.tcl | check-env
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco_core.tcl </dev/null >build/layout/vco_core.log 2>&1 \
	  || { tail -20 build/layout/vco_core.log; exit 1; }
	@test -s $@ || { echo "error: magic wrote no GDS for vco_core"; exit 1; }

layout: build/layout/vco_core.gds

layout-rules: layout
	$(PYTHON) -m lo10g.layout_rules build/layout/vco_core.gds

doc/plots/vco_core_layout.png: build/layout/vco_core.gds tools/plot_layout.py
	$(PYTHON) tools/plot_layout.py $< $@

layout-plot: doc/plots/vco_core_layout.png

# Datasheet plots from the spec folder of a signoff run (matplotlib needed)
RUN ?= build/signoff/lo10g/spec

plots: layout-plot
	$(PYTHON) tools/plot_tuning.py $(RUN) doc/plots/tuning.png doc/plots/swing_codes.png
	$(PYTHON) tools/plot_chain.py $(RUN)/chain/tt doc/plots/wake_tt.png
	$(PYTHON) tools/plot_calibration.py $(RUN) doc/plots/calibration.png

# ---------------------------------------------------------------- whole-circuit run and CI test
chain: netlists rtl
	signoff sim signoff/lo10g.toml chain --corner tt --samples 0

test: netlists rtl layout-rules
	$(PYTHON) -m pytest -q tests
	@echo "---------------- signoff/pending (open items, each with its reason)"
	@cat signoff/pending
	signoff run signoff/vco_core.toml
	signoff run signoff/lo10g.toml

# Tuning coverage at the fast-hot crossings, run by hand outside CI
crossings: netlists layout
	signoff run crossings/crossings.toml

clean:
	rm -rf build
