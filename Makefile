CELLS := egmull__inv_1 egmull__inv_2 egmull__buf_2 egmull__tie_1 egmull__c2_1 egmull__c2r_1 egmull__c3_1 egmull__tap_1 egmull__fill_1 egmull__fill_2
PYTHON ?= python3
EGMULL := $(PYTHON) -m egmull
GENERATOR := $(addprefix egmull/,__init__.py __main__.py cdl.py cli.py columns.py gds.py geometry.py \
	magic.py place.py route.py shapes.py sitelef.py solve.py tech.py textfmt.py magic_cell.tcl)

LOGIC_CELLS := egmull__inv_1 egmull__inv_2 egmull__buf_2 egmull__tie_1 egmull__c2_1 egmull__c2r_1 egmull__c3_1
# The longest characterisation first, so that `make -j2 lib` runs fs_125C_0v50
# beside the other four.
CORNERS := fs_125C_0v50 sf_n40C_0v50 ss_n40C_0v50 tt_025C_1v80 tt_025C_0v50
CHARACTERISER := $(addprefix egmull/,char.py logic.py liberty.py cdl.py)

.PHONY: all deps views place route gds lef lib verilog intent kit block tokens sta test signoff clean
all: views lib verilog block

deps:
	@$(PYTHON) -m egmull.deps >/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check ".[test]"
	@$(PYTHON) -m egmull.deps

views: build/tech/egmull_site.lef $(foreach c,$(CELLS),build/lef/$(c).lef)

define CELL_RULES
build/place/$(1).place: cells/$(1)/$(1).cdl $(GENERATOR) | deps
	$(EGMULL) place $(1)
build/route/$(1).route: build/place/$(1).place
	$(EGMULL) route $(1)
build/gds/$(1).gds: build/route/$(1).route
	$(EGMULL) gds $(1)
build/lef/$(1).lef build/mag/$(1).mag &: build/gds/$(1).gds
	$(EGMULL) mag $(1)
endef
$(foreach c,$(CELLS),$(eval $(call CELL_RULES,$(c))))

ifdef CELL
place: build/place/$(CELL).place
route: build/route/$(CELL).route
gds: build/gds/$(CELL).gds
lef: build/lef/$(CELL).lef
endif

build/tech/egmull_site.lef: egmull/tech.py egmull/sitelef.py | deps
	$(EGMULL) site

block: build/block/pipeline.odb build/block/pipeline.gds

build/block/pipeline.odb build/block/pipeline.def &: $(wildcard block/*.v) block/flow.tcl tech/egmull_site.lef $(foreach c,$(CELLS),build/lef/$(c).lef)
	@mkdir -p build/run/block
	openroad -exit -no_init -threads 2 block/flow.tcl > build/run/block/flow.log 2>&1 || { tail -n 5 build/run/block/flow.log; exit 1; }
build/block/pipeline.gds: build/block/pipeline.def block/stream.py $(foreach c,$(CELLS),build/gds/$(c).gds)
	$(PYTHON) block/stream.py > build/run/block/stream.log
	@cat build/run/block/stream.log

# EXTRACTED NETLISTS
# The cells' netlists are signoff's own, as every figure of a cell uses; the
# block is extracted by Magic with its wiring capacitance.
define EXTRACT_RULES
build/extracted/$(1).spice: build/gds/$(1).gds cells/$(1)/$(1).cdl
	signoff extract signoff/egmull.toml $(1)
endef
$(foreach c,$(LOGIC_CELLS),$(eval $(call EXTRACT_RULES,$(c))))

# LIBERTY AND MODELS
# One job a corner, each running its cells one ngspice process after another,
# so `make -j` runs the corners side by side.
lib: $(foreach c,$(CORNERS),build/lib/egmull__$(c).lib)

build/lib/egmull__%.lib: $(foreach c,$(LOGIC_CELLS),build/extracted/$(c).spice) $(CHARACTERISER) \
		signoff/egmull.limits.toml $(foreach c,$(CELLS),build/lef/$(c).lef) | deps
	$(EGMULL) char --corner $*

verilog: $(foreach c,$(LOGIC_CELLS),build/verilog/$(c).v)

$(foreach c,$(LOGIC_CELLS),build/verilog/$(c).v) &: build/lib/egmull__tt_025C_0v50.lib egmull/verilog.py egmull/logic.py egmull/liberty.py
	$(EGMULL) verilog

intent: | deps
	$(EGMULL) intent

# KIT COMPARISON
KIT_CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__and2b_1 \
	sky130_fd_sc_hd__conb_1 sky130_fd_sc_hd__o31a_1 sky130_fd_sc_hd__a31o_1
KIT_NETLISTS := $(foreach c,$(KIT_CELLS),build/extracted/$(c).spice)

$(KIT_NETLISTS) &:
	signoff extract signoff/egmull.toml $(KIT_CELLS)

kit: $(KIT_NETLISTS) $(foreach c,$(LOGIC_CELLS),build/extracted/$(c).spice build/lef/$(c).lef) | deps
	$(PYTHON) -m egmull.kitcmp

build/block/pipeline.spice: build/block/pipeline.gds block/extract.tcl
	@mkdir -p build/run/block
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc block/extract.tcl \
		> build/run/block/extract.log 2>&1 || { tail -n 5 build/run/block/extract.log; exit 1; }

# TOKENS THROUGH THE BLOCK
tokens: build/block/pipeline.spice $(foreach c,inv_1 inv_2 c2r_1 c3_1,build/extracted/egmull__$(c).spice)
	$(PYTHON) -m egmull.block.tokens -j 2

# STATIC TIMING OF THE BLOCK
# OpenSTA cannot time the handshake loops, so it times a loop-free view of the
# block at every corner.  The target always runs, in well under a second, so a
# report from an earlier netlist is never read.
sta: $(foreach c,$(CORNERS),lib/egmull__$(c).lib) block/pipeline.v block/sta.tcl egmull/block/sta.py \
		build/block/tokens.txt
	$(PYTHON) -m egmull.block.sta view
	@for corner in $(CORNERS); do \
		EGMULL_CORNER=$$corner sta -no_init -no_splash -exit block/sta.tcl > build/sta/$$corner.log 2>&1 \
			|| { tail -n 5 build/sta/$$corner.log; exit 1; }; \
	done
	$(PYTHON) -m egmull.block.sta read

test: deps $(KIT_NETLISTS) $(foreach c,$(LOGIC_CELLS),build/extracted/$(c).spice)
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run signoff/egmull.toml

clean:
	rm -rf build
