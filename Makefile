# REMNA build and sign-off

PYTHON ?= python3.11
VENV := .venv
HDL := .venv-hdl21
CELLS := mirror_n mirror_p
CONFIGS := primitives

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(wildcard remna/*.py)

.PHONY: all setup netlists layouts views signoff test pending clean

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

views: netlists layouts

# Sign-off runs every configuration whole and fails when one fails
signoff: views
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run signoff/$$config.toml"; \
	  signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

pending:
	@echo "Open items in signoff/pending:"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending || echo "(none)"

test: $(VENV)/.ready views
	$(VENV)/bin/python -m pytest -q
	$(MAKE) signoff
	$(MAKE) pending

clean:
	rm -rf build spec
