# Wovix build and tests
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
NPROC := $(shell nproc)
MAKEFLAGS += -j$(NPROC)

CELLS := wo_inv_1 wo_buf_2 wo_tiehl wo_xnor2tg_1 wo_mux2tg_1 wo_fa14tg_1 wo_tap wo_fill_1
GDS := $(CELLS:%=build/gds/%.gds)
CDL := $(CELLS:%=build/cdl/%.cdl)
PEX := $(CELLS:%=build/pex/%.spice)
CELL_LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
CORNERS := typ_1p20V_25C slow_1p08V_125C
LIBS := $(CORNERS:%=build/lib/wovix_%.lib)

.PHONY: all views props check-props lef update-lef liberty update-liberty test unit signoff clean
all: views lef liberty

views: $(GDS) $(CDL) $(PEX) $(CELL_LEF)


.SECONDEXPANSION:
# One cell per Magic process, in build/work/NAME/ with its own copy of NAME.mag.
define magic_view
	@mkdir -p build/work/$*/$(1)
	@cp cells/$*/$*.mag build/work/$*/$(1)/
	@cd build/work/$*/$(1) && WOVIX_CELL=$* WOVIX_OUT=$(CURDIR)/$@ \
	  $(MAGIC) $(CURDIR)/scripts/magic/$(1).tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; echo "magic $(1) failed for $*"; exit 1; }
	@test -s $@ || { echo "magic $(1) wrote no $@"; exit 1; }
endef

build/gds/%.gds: cells/$$*/$$*.mag scripts/magic/gds.tcl scripts/magic/common.tcl
	$(call magic_view,gds)
build/cdl/%.cdl: cells/$$*/$$*.mag scripts/magic/cdl.tcl scripts/magic/common.tcl
	$(call magic_view,cdl)
# Magic's netlist leaves the wells floating; pex_view.py ties them to the rails.
build/pex-magic/%.spice: cells/$$*/$$*.mag scripts/magic/pex.tcl scripts/magic/common.tcl
	$(call magic_view,pex)
.PRECIOUS: build/pex-magic/%.spice
build/pex/%.spice: build/pex-magic/%.spice scripts/pex_view.py
	@mkdir -p build/pex
	$(PYTHON) scripts/pex_view.py tie $< -o $@
build/lef/%.lef: cells/$$*/$$*.mag scripts/magic/lef.tcl scripts/magic/common.tcl
	$(call magic_view,lef)

# The library LEF: every cell's Magic `lef write`, merged; committed as lef/wovix.lef.
build/lef/wovix.lef: $(CELL_LEF) scripts/merge_lef.py
	$(PYTHON) scripts/merge_lef.py -o $@ $(CELL_LEF)
build/lef/wovix_site.lef: template/wovix_template.json scripts/gen_site_lef.py scripts/wovix_template.py
	$(PYTHON) scripts/gen_site_lef.py -o $@

lef: build/lef/wovix.lef build/lef/wovix_site.lef

# The netlists that signoff simulates, and so the ones characterised (one run for all cells).
$(EXTRACTED) &: $(foreach c,$(CELLS),cells/$(c)/$(c).mag cells/$(c)/$(c).spice) signoff/wovix.toml
	signoff extract signoff/wovix.toml > /dev/null

# Liberty at both corners (char/, ngspice), and Verilog with specify delays from the typical one.
$(LIBS) &: $(EXTRACTED) $(wildcard char/*.py) char/cells.toml lef/wovix.lef signoff/wovix.limits.toml
	$(PYTHON) -m char liberty --jobs $(NPROC)
build/verilog/wovix.v: build/lib/wovix_typ_1p20V_25C.lib $(foreach c,$(CELLS),cells/$(c)/$(c).v) char/verilog.py
	@mkdir -p build/verilog
	$(PYTHON) -m char verilog --liberty $< --out $@
liberty: $(LIBS) build/verilog/wovix.v

# Copy the rebuilt Liberty and Verilog over the committed ones (held equal by [[rebuilt]]).
update-liberty: liberty
	cp $(LIBS) lib/
	cp build/verilog/wovix.v verilog/wovix.v

# Copy the rebuilt LEFs over the committed ones (run by hand after a layout change;
# `signoff run` compares the committed files with build/lef/ in its check rebuilt).
update-lef: lef
	cp build/lef/wovix.lef lef/wovix.lef
	cp build/lef/wovix_site.lef lef/wovix_site.lef

# Write the template properties (FIXED_BBOX, MASKHINTS_PSD, LEF class/site/symmetry) into
# each committed .mag; check-props fails if any committed .mag differs from that.
props:
	tclsh scripts/magic/props.tcl $(foreach c,$(CELLS),cells/$(c)/$(c).mag)
check-props:
	@rm -rf build/props && mkdir -p build/props
	@for c in $(CELLS); do cp cells/$$c/$$c.mag build/props/; done
	@tclsh scripts/magic/props.tcl $(foreach c,$(CELLS),build/props/$(c).mag)
	@for c in $(CELLS); do diff -u cells/$$c/$$c.mag build/props/$$c.mag \
	  || { echo "cells/$$c/$$c.mag: template properties are stale (run make props)"; exit 1; }; done

# Run the unit tests on one pytest-xdist worker a core, a test file to a worker: a module's
# fixtures, such as the adder's keeper-removed copy, then run once.
unit:
	$(PYTHON) -m pytest -q -n $(NPROC) --dist loadfile tests

# Every CORE MACRO flips in x and y; every signal pin has a landing clear of the rails.
# The adder's states and delays at both corners (reports/fa14tg_states.md).
.PHONY: report-fa
report-fa:
	$(PYTHON) benches/fa_report.py

# One adder bit of ours beside one of kit cells, both corners (reports/fa_bit_comparison.md).
FA_BIT_CELLS := wo_fa14tg_1 wo_inv_1 wo_mux2tg_1 sg13g2_xor2_1 sg13g2_a22oi_1 sg13g2_inv_1
.PHONY: report-fa-bit
report-fa-bit:
	signoff extract signoff/wovix.toml $(FA_BIT_CELLS)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) benches/fa_bit.py --jobs 2

.PHONY: check-lef check-pex
check-lef:
	$(PYTHON) scripts/check_lef.py lef/wovix.lef
# Every device of the parasitic views has its body on a port and pre_layout=0.
check-pex: $(PEX)
	$(PYTHON) scripts/pex_view.py check $(PEX)

signoff: all
	signoff run signoff/wovix.toml

# Probe each template value with the kit's DRC; writes doc/template_probe.md.
.PHONY: probe
probe: build/gds/wo_inv_1.gds build/gds/wo_tap.gds build/gds/wo_fill_1.gds
	$(PYTHON_EXE) template/probe_drc.py

# Second review, case 4: static current of wo_xnor2tg_1 by source (doc/design_review.rst).
.PHONY: study-case4
study-case4: all
	signoff extract signoff/wovix.toml wo_xnor2tg_1
	rm -rf build/studies/case4 && mkdir -p build/studies/case4
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/studies/case4/
	cd build/studies/case4 && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/benches/studies/case4_xnor2_leak_sources.sp > run.out 2>&1 \
	  || { tail -20 run.out; exit 1; }
	@grep '^state' build/studies/case4/run.out | grep -q . || { echo "study-case4: no results"; exit 1; }
	@grep '^state' build/studies/case4/run.out

# Place, route and fill the parity test case with the block flow and check its rows.
.PHONY: route-case
route-case:
	@rm -rf build/place/parity40 && mkdir -p build/place/parity40
	@WOVIX_NETLIST=tests/cases/place/parity40.v WOVIX_TOP=parity40 WOVIX_RUN=build/place/parity40 \
	  PDK_ROOT=$(PDK_ROOT) openroad -exit -no_splash -no_init -threads 2 block/flow.tcl \
	  > build/place/parity40/flow.log 2>&1 \
	  || { tail -20 build/place/parity40/flow.log; echo "route-case: flow failed"; exit 1; }
	@grep -h '^\[INFO DRT-0199\]' build/place/parity40/flow.log | tail -1
	$(PYTHON) scripts/check_placement.py build/place/parity40/parity40.def

# The routed block: place, route and fill block/wo_block.v, check its rows, stream it to
# GDS and print each row's worst tap distance.
BLOCK := build/block
.PHONY: block
block: $(GDS)
	@rm -rf $(BLOCK) && mkdir -p $(BLOCK)
	@WOVIX_NETLIST=block/wo_block.v WOVIX_TOP=wo_block WOVIX_RUN=$(BLOCK) \
	  PDK_ROOT=$(PDK_ROOT) openroad -exit -no_splash -no_init -threads 2 block/flow.tcl \
	  > $(BLOCK)/flow.log 2>&1 \
	  || { tail -20 $(BLOCK)/flow.log; echo "block: flow failed"; exit 1; }
	@grep -h '^\[INFO DRT-0199\]' $(BLOCK)/flow.log | tail -1
	$(PYTHON) scripts/check_placement.py $(BLOCK)/wo_block.def
	$(PYTHON_EXE) block/stream.py --def $(BLOCK)/wo_block.def --out $(BLOCK)/wo_block.gds
	@$(PYTHON_EXE) decks/tap_distance.py $(BLOCK)/wo_block.def > $(BLOCK)/tap_distance.txt \
	  || { cat $(BLOCK)/tap_distance.txt; echo "block: tap distance check failed"; exit 1; }
	@cat $(BLOCK)/tap_distance.txt

# Time the routed block at each corner with our Liberty; reports in build/sta/CORNER/.
.PHONY: sta
sta:
	@test -f $(BLOCK)/wo_block.odb || { echo "sta: $(BLOCK)/wo_block.odb is missing (run make block)"; exit 1; }
	@for corner in $(CORNERS); do \
	  mkdir -p build/sta/$$corner; \
	  WOVIX_TOP=wo_block WOVIX_RUN=$(BLOCK) WOVIX_CORNER=$$corner WOVIX_STA_RUN=build/sta/$$corner \
	    openroad -exit -no_splash -no_init -threads 1 block/sta.tcl > build/sta/$$corner/sta.log 2>&1 \
	    || { tail -20 build/sta/$$corner/sta.log; echo "sta: $$corner failed"; exit 1; }; \
	  grep '^sta ' build/sta/$$corner/sta.log; done

# Parasitic view beside signoff's extraction: B to Y delay of wo_xnor2tg_1 at tt.
.PHONY: study-pex
study-pex: build/pex/wo_xnor2tg_1.spice
	signoff extract signoff/wovix.toml wo_xnor2tg_1
	@for view in pex extracted; do \
	  rm -rf build/studies/pex/$$view && mkdir -p build/studies/pex/$$view; \
	  cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/studies/pex/$$view/; \
	  cp build/$$view/wo_xnor2tg_1.spice build/studies/pex/$$view/; \
	  (cd build/studies/pex/$$view && PDK=ihp-sg13g2 ngspice -b \
	    $(CURDIR)/benches/studies/pex_view_xnor2.sp > run.out 2>&1) || { tail -20 build/studies/pex/$$view/run.out; exit 1; }; \
	  grep -q '^delay_ps fall [0-9.]\+ rise [0-9.]\+$$' build/studies/pex/$$view/run.out \
	    || { echo "study-pex: no delays for $$view"; exit 1; }; \
	  echo "$$view $$(grep '^delay_ps' build/studies/pex/$$view/run.out)"; done

# Our cells beside the kit's at both corners: the kit cells by char/, then reports/kit_comparison.md.
KIT_CELLS := sg13g2_inv_1 sg13g2_buf_2 sg13g2_xnor2_1 sg13g2_mux2_1
.PHONY: report-kit
report-kit:
	signoff extract signoff/wovix.toml $(KIT_CELLS)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m char liberty --config char/kit_cells.toml \
	  --lef $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef \
	  --name kit_reference --out build/lib-kit --work build/char-kit --jobs 2
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) scripts/kit_comparison.py

# The decks (decks/wovix.lvs, one thread) on every own cell, each compared with its schematic,
# then on the routed block; any finding, mismatch or failed run fails.
DECK := klayout -b -r decks/wovix.lvs
KIT_CELL_GDS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
KIT_CELL_CDL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
SCHEMATICS := $(foreach c,$(CELLS),cells/$(c)/$(c).spice)
comma := ,
empty :=
space := $(empty) $(empty)
.PHONY: decks deck-kit
decks: $(GDS)
	@test -f $(BLOCK)/wo_block.gds || { echo "decks: $(BLOCK)/wo_block.gds is missing (run make block)"; exit 1; }
	@mkdir -p build/decks/own build/decks/block
	@$(DECK) -rd input=$(subst $(space),$(comma),$(GDS)) -rd topcell=$(subst $(space),$(comma),$(CELLS)) \
	  -rd schematic=$(subst $(space),$(comma),$(SCHEMATICS)) -rd netlist=build/decks/own/netlist.cir \
	  -rd report=build/decks/own/report.lyrdb -rd summary=build/decks/own/summary.txt; \
	  status=$$?; grep -v '^join ' build/decks/own/summary.txt; [ $$status = 0 ] || { echo "decks: own cells ended with status $$status"; exit 1; }
	@$(DECK) -rd input=$(BLOCK)/wo_block.gds -rd topcell=wo_block \
	  -rd report=build/decks/block/report.lyrdb -rd summary=build/decks/block/summary.txt; \
	  status=$$?; cat build/decks/block/summary.txt; [ $$status = 0 ] || { echo "decks: the block ended with status $$status"; exit 1; }

# Every kit cell extracted in one process and compared with the kit's CDL:
# reports/deck-extraction-vs-kit.md. Status 1 (findings, mismatches) still writes the report,
# once the summary's last line says the same status.
deck-kit:
	@mkdir -p build/decks/kit
	@rm -f build/decks/kit/summary.txt
	@$(DECK) -rd input=$(KIT_CELL_GDS) -rd topcell=all -rd schematic=$(KIT_CELL_CDL) \
	  -rd netlist=build/decks/kit/netlist.cir \
	  -rd report=build/decks/kit/report.lyrdb -rd summary=build/decks/kit/summary.txt; \
	  status=$$?; [ $$status -le 1 ] || { cat build/decks/kit/summary.txt; echo "deck-kit: the deck ended with status $$status"; exit 1; }; \
	  $(PYTHON) decks/kit_report.py build/decks/kit/summary.txt --status $$status --out reports/deck-extraction-vs-kit.md
	@grep -A3 '^| result' reports/deck-extraction-vs-kit.md

# The unit tests already check the committed LEF and place and route the test case.
test: check-props
	$(MAKE) all
	$(MAKE) unit
	$(MAKE) check-pex
	$(MAKE) block
	$(MAKE) sta
	$(MAKE) decks
	signoff run signoff/wovix.toml

clean:
	rm -rf build
