# ============================================================================
# Makefile  Wudrel library flow
# ============================================================================

PYTHON   ?= python3
KLAYOUT  ?= klayout
SIGNOFF  ?= signoff
OPENROAD ?= openroad
CONFIG   := signoff/wudrel.toml

CELLS   := wd_tap wd_fill_1 wd_tie wd_inv_2 wd_buf_4 wd_th12_1 wd_th12i_1 wd_th22_1 wd_th22n_1 wd_th33n_1
CORNERS := typ_3p30V_25C slow_3p00V_125C
TYPICAL := build/lib/wudrel_typ_3p30V_25C.lib

GDS       := $(CELLS:%=build/gds/%.gds)
LEF       := $(CELLS:%=build/lef/%.lef) build/lef/wd_site.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIB       := $(CORNERS:%=build/lib/wudrel_%.lib)
VERILOG   := $(CELLS:%=build/verilog/%.v)

# elapsed seconds of a recipe, printed as "time: STEP N s"
timed = start=$$(date +%s); $(2); status=$$?; \
	echo "time: $(1) $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all layout views lef extract lib verilog update-views example demo check pytest hardening hardening-demo signoff test clean

all: views

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
layout: $(GDS)

build/gds/%.gds: layout/%.rb layout/template.rb rules/sg13g2_hv.yaml
	@mkdir -p build/gds
	$(KLAYOUT) -zz -rd out=build/gds -r $<

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------
views: lef extract lib verilog

lef: $(LEF)

$(LEF) &: $(GDS) $(CELLS:%=cdl/%.cdl) wudrel/lef.py rules/sg13g2_hv.yaml
	$(PYTHON) -m wudrel.lef --gds-dir build/gds --cdl-dir cdl --out-dir build/lef $(CELLS)

extract: $(EXTRACTED)

$(EXTRACTED) &: $(GDS) $(CELLS:%=cdl/%.cdl)
	$(SIGNOFF) extract $(CONFIG) $(CELLS)

# Characterisation: an arcs job and a races job per cell and corner, on nproc workers
lib: $(LIB)

CHAR_SOURCES := wudrel/char.py wudrel/deck.py wudrel/plan.py wudrel/screen.py wudrel/spice.py wudrel/liberty.py wudrel/thmn.py

$(LIB) &: $(EXTRACTED) $(LEF) $(CHAR_SOURCES) $(CONFIG) signoff/wudrel.limits.toml
	@$(call timed,char,$(PYTHON) -m wudrel.char --out-dir build/lib $(CELLS))

verilog: $(VERILOG)

$(VERILOG) &: $(TYPICAL) wudrel/verilog.py wudrel/thmn.py wudrel/liberty.py
	$(PYTHON) -m wudrel.verilog --liberty $(TYPICAL) --out-dir build/verilog $(CELLS)

update-views: views
	mkdir -p lef lib verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	$(PYTHON) -m wudrel.compare --liberty $(TYPICAL) --lef-dir build/lef --out doc/kit_comparison.rst

# ----------------------------------------------------------------------------
# Example block
# ----------------------------------------------------------------------------
# Place and route of example/ncl_fifo.v in OpenROAD on 2 threads. The old run
# is removed first, so that no stale DEF or report outlives a failed flow.
example: $(LEF) $(TYPICAL)
	@rm -rf build/example && mkdir -p build/example
	@$(call timed,example,$(OPENROAD) -exit -no_init -no_splash example/flow.tcl > build/example/flow.log 2>&1 \
		|| { tail -n 20 build/example/flow.log; false; })

# ----------------------------------------------------------------------------
# Demonstrator block
# ----------------------------------------------------------------------------
# Netlist from demo/ncl_demo.yaml, place and route of its five supply groups
# by demo/flow.tcl on 2 threads, and the GDS that signoff's routed check reads
demo: $(GDS) $(LEF) $(TYPICAL)
	@rm -rf build/demo && mkdir -p build/demo
	@$(call timed,demo,$(PYTHON) -m wudrel.demo demo/ncl_demo.yaml --out-dir build/demo \
		&& { $(OPENROAD) -exit -no_init -no_splash demo/flow.tcl > build/demo/flow.log 2>&1 \
			|| { tail -n 20 build/demo/flow.log; false; }; } \
		&& $(PYTHON) -m wudrel.stream --def build/demo/ncl_demo.def --out build/demo/ncl_demo.gds)

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
check: example demo pytest hardening hardening-demo signoff

pytest:
	@$(call timed,pytest,$(PYTHON) -m pytest -q tests)

# Latch-up and separation rules on every cell, side by side in one row
hardening: $(GDS)
	@$(call timed,hardening,$(PYTHON) -m wudrel.hardening --gds-dir build/gds --out-dir build/hardening $(CELLS))

# The same deck on the routed demonstrator, with HR.AB between its copies
hardening-demo:
	@$(call timed,hardening-demo,$(PYTHON) -m wudrel.hardening --block build/demo/ncl_demo.gds \
		--def build/demo/ncl_demo.def --gds-dir build/gds --out-dir build/hardening)

signoff:
	@$(call timed,signoff,$(SIGNOFF) run $(CONFIG))

test: all
	@$(MAKE) --no-print-directory check

clean:
	rm -rf build
