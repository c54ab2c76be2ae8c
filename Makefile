# REMNA build and sign-off

PYTHON ?= python3.11
VENV := .venv
HDL := .venv-hdl21
CELLS := unit_n unit_p mirror_n mirror_p
CONFIGS := primitives

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef)
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SOURCES := $(wildcard remna/*.py)

.PHONY: all setup netlists layouts lefs views check-rings signoff test pending clean

all: views signoff

setup: $(VENV)/.ready $(HDL)/.ready

$(VENV)/.ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[layout,test]'
	touch $@

$(HDL)/.ready: pyproject.toml
	$(PYTHON) -m venv $(HDL)
	$(HDL)/bin/pip install --quiet -e '.[netlist]'
	touch $@

netlists: $(NETLISTS)

$(NETLISTS) &: $(SOURCES) $(HDL)/.ready
	$(HDL)/bin/python -m remna.build netlists build/netlist

layouts: $(LAYOUTS)

$(LAYOUTS) &: $(SOURCES) $(VENV)/.ready
	$(VENV)/bin/python -m remna.build layouts build/gds

lefs: $(LEFS)

build/lef/%.lef: build/gds/%.gds scripts/lef.tcl
	@mkdir -p build/lef
	rm -f $@; CELL=$* $(MAGIC) scripts/lef.tcl > build/lef/$*.out 2>&1 && test -s $@ || (cat build/lef/$*.out; exit 1)

views: netlists layouts lefs

# Project's own layout check, then every sign-off configuration whole
check-rings: layouts
	$(VENV)/bin/python -m remna.checks.guard_ring $(LAYOUTS)

signoff: views check-rings
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run signoff/$$config.toml"; \
	  signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

pending:
	@echo "Open items in signoff/pending:"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending || echo "(none)"

test: $(VENV)/.ready views
	$(VENV)/bin/python -m pytest -q
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build spec
