# alsike-arrays: netlists, layouts and views from source, then tests and sign-off

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

LIBRARY := $(wildcard alsike/*.py alsike/*/*.py)
CELLS := bitcell7t bitcell7t_replica bitcell7t_replica_load bitcell7t_dummy

XSCHEM ?= xschem
.DEFAULT_GOAL := all

include cells/bitcell7t/netlist.mk
include cells/gates/netlist.mk
include cells/rowdec16/netlist.mk
include cells/precharge/netlist.mk
include cells/writedrv/netlist.mk
include cells/ctrl/netlist.mk
include cells/sense/netlist.mk
include cells/replica/netlist.mk
include cells/trimdelay/netlist.mk

NETLISTS := $(CELLS:%=build/netlist/%.spice) $(GATE_CELLS:%=build/netlist/%.spice) build/netlist/rowdec16.spice \
  build/netlist/precharge.spice build/netlist/writedrv.spice build/netlist/ctrl.spice \
  build/netlist/sense.spice build/netlist/replica.spice build/netlist/trimdelay.spice
LAYOUTS := $(CELLS:%=build/gds/%.gds) build/gds/array16x8.gds $(GATE_CELLS:%=build/gds/%.gds) build/gds/rowdec16.gds \
  build/gds/precharge.gds build/gds/writedrv.gds build/gds/ctrl.gds build/gds/sense.gds \
  build/gds/replica.gds build/gds/trimdelay.gds

.PHONY: all netlists layouts test pytest signoff pending doe column periphery readpath clean
.DELETE_ON_ERROR:

all: build/python.stamp netlists layouts

# Python packages of the project, installed once if any is missing
build/python.stamp: pyproject.toml
	@mkdir -p $(@D)
	$(PYTHON) -c "import klayout.db, numpy, scipy, pandas, jinja2, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check -e ".[test]"
	@touch $@

netlists: $(NETLISTS)
layouts: $(LAYOUTS)

$(BITCELL7T_VARIANTS:%=build/gds/%.gds): build/gds/%.gds: cells/bitcell7t/layout.py cells/bitcell7t/cell.py $(LIBRARY)
	$(PYTHON) cells/bitcell7t/layout.py $@ --variant $*

# The array's netlist is typed out by its script and committed; sign-off reads the committed file.
build/gds/array16x8.gds: cells/array16x8/layout.py cells/array16x8/floorplan.py cells/bitcell7t/layout.py cells/bitcell7t/cell.py $(LIBRARY)
	$(PYTHON) cells/array16x8/layout.py $@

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

# flavour DOE of bitcell7t over all 128 states, outside CI (about 42 core-minutes), then the choice
doe: $(NETLISTS)
	$(PYTHON) study/doe/variants.py
	$(PYTHON) study/doe/run.py --states all --out study/doe/factorial.csv $(if $(JOBS),--jobs $(JOBS))
	$(PYTHON) study/doe/choose.py

# column bench of the array over the replica count, corners and mismatch, outside CI (about 75 core-minutes)
column: all
	$(PYTHON) study/array/run.py --replicas 1,2,3,4 --samples 40

# periphery outside CI: WL timing into the extracted array at five corners (about 40 core-minutes),
# the write path at five corners and four low-supply points, the input hold sweep, the row lines
# from an operating point and through a supply ramp, the standby leakage by device count, and the
# trimdelay and trimstep benches as sign-off runs them, with their cost
periphery: all
	$(PYTHON) study/periphery/wl_timing.py
	$(PYTHON) study/periphery/writepath.py
	$(PYTHON) study/periphery/hold.py
	$(PYTHON) study/periphery/powerup.py
	$(PYTHON) study/periphery/standby.py
	$(PYTHON) study/periphery/trim.py

# read side outside CI: the checkerboard read at every trim code on the extracted blocks, at the
# five corners and at ss with 1.62 V (about 40 core-minutes)
readpath: all
	$(PYTHON) study/readpath/run.py

clean:
	rm -rf build
