# writedrv: schematic, netlist and layout

WRITEDRV_DIR := cells/writedrv

$(WRITEDRV_DIR)/writedrv.sch $(WRITEDRV_DIR)/writedrv.sym &: $(WRITEDRV_DIR)/schematic.py $(WRITEDRV_DIR)/writedrv.py $(GATE_SOURCES) alsike/xschem.py
	$(PYTHON) $(WRITEDRV_DIR)/schematic.py
	@touch $(WRITEDRV_DIR)/writedrv.sch $(WRITEDRV_DIR)/writedrv.sym

build/netlist/writedrv.spice: $(WRITEDRV_DIR)/writedrv.sch $(GATE_CELLS:%=$(GATES_DIR)/%.sch) $(GATE_CELLS:%=$(GATES_DIR)/%.sym) $(WRITEDRV_DIR)/xschemrc
	@mkdir -p $(@D) $$HOME/.xschem
	$(XSCHEM) -n -s -q -x -r --rcfile $(WRITEDRV_DIR)/xschemrc \
	  --tcl 'set lvs_netlist 1; set undo_type memory; set bespice_listen_port {}' \
	  -o $(@D) -N $(@F).tmp $< </dev/null || { rm -f $@.tmp; exit 1; }
	@grep -qs '^\.subckt writedrv ' $@.tmp || { echo "$@: xschem did not write the writedrv subcircuit" >&2; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

build/gds/writedrv.gds: $(WRITEDRV_DIR)/layout.py $(WRITEDRV_DIR)/writedrv.py cells/precharge/layout.py cells/precharge/precharge.py $(GATE_SOURCES) $(LIBRARY) cells/array16x8/floorplan.py
	$(PYTHON) $(WRITEDRV_DIR)/layout.py $@
