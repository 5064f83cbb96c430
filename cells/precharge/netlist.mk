# precharge: schematic, netlist and layout

PRECHARGE_DIR := cells/precharge

$(PRECHARGE_DIR)/precharge.sch $(PRECHARGE_DIR)/precharge.sym &: $(PRECHARGE_DIR)/schematic.py $(PRECHARGE_DIR)/precharge.py $(GATE_SOURCES) alsike/xschem.py
	$(PYTHON) $(PRECHARGE_DIR)/schematic.py
	@touch $(PRECHARGE_DIR)/precharge.sch $(PRECHARGE_DIR)/precharge.sym

build/netlist/precharge.spice: $(PRECHARGE_DIR)/precharge.sch $(GATE_CELLS:%=$(GATES_DIR)/%.sch) $(GATE_CELLS:%=$(GATES_DIR)/%.sym) $(PRECHARGE_DIR)/xschemrc
	@mkdir -p $(@D) $$HOME/.xschem
	$(XSCHEM) -n -s -q -x -r --rcfile $(PRECHARGE_DIR)/xschemrc \
	  --tcl 'set lvs_netlist 1; set undo_type memory; set bespice_listen_port {}' \
	  -o $(@D) -N $(@F).tmp $< </dev/null || { rm -f $@.tmp; exit 1; }
	@grep -qs '^\.subckt precharge ' $@.tmp || { echo "$@: xschem did not write the precharge subcircuit" >&2; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

build/gds/precharge.gds: $(PRECHARGE_DIR)/layout.py $(PRECHARGE_DIR)/precharge.py $(GATE_SOURCES) $(LIBRARY) cells/array16x8/floorplan.py
	$(PYTHON) $(PRECHARGE_DIR)/layout.py $@
