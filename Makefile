CELLS := egmull__inv_1 egmull__c2_1 egmull__tap_1 egmull__fill_1
PYTHON ?= python3
EGMULL := $(PYTHON) -m egmull
GENERATOR := $(wildcard egmull/*.py) egmull/magic_cell.tcl

.PHONY: all deps views place route gds lef test signoff clean
all: views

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

test: deps
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run signoff/egmull.toml

clean:
	rm -rf build
