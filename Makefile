# alsike-arrays: netlists, layouts and views from source, then tests and sign-off

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

LIBRARY := $(wildcard alsike/*.py)
CELLS := bitcell7t

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: all netlists layouts test pytest signoff pending clean
.DELETE_ON_ERROR:

all: netlists layouts

netlists: $(NETLISTS)
layouts: $(LAYOUTS)

include cells/bitcell7t/netlist.mk

build/gds/bitcell7t.gds: cells/bitcell7t/layout.py cells/bitcell7t/cell.py $(LIBRARY)
	$(PYTHON) cells/bitcell7t/layout.py $@

test: all
	$(MAKE) pytest
	$(MAKE) signoff
	$(MAKE) pending

pytest:
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/sram16x8.toml

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

clean:
	rm -rf build
