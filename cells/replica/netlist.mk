# replica: schematic, netlist and layout

REPLICA_DIR := cells/replica

$(REPLICA_DIR)/replica.sch $(REPLICA_DIR)/replica.sym &: $(REPLICA_DIR)/schematic.py $(REPLICA_DIR)/replica.py $(GATE_SOURCES) alsike/xschem.py
	$(PYTHON) $(REPLICA_DIR)/schematic.py
	@touch $(REPLICA_DIR)/replica.sch $(REPLICA_DIR)/replica.sym

build/netlist/replica.spice: $(REPLICA_DIR)/replica.sch $(GATE_CELLS:%=$(GATES_DIR)/%.sch) $(GATE_CELLS:%=$(GATES_DIR)/%.sym) $(REPLICA_DIR)/xschemrc
	@mkdir -p $(@D) $$HOME/.xschem
	$(XSCHEM) -n -s -q -x -r --rcfile $(REPLICA_DIR)/xschemrc \
	  --tcl 'set lvs_netlist 1; set undo_type memory; set bespice_listen_port {}' \
	  -o $(@D) -N $(@F).tmp $< </dev/null || { rm -f $@.tmp; exit 1; }
	@grep -qs '^\.subckt replica ' $@.tmp || { echo "$@: xschem did not write the replica subcircuit" >&2; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

build/gds/replica.gds: $(REPLICA_DIR)/layout.py $(REPLICA_DIR)/replica.py $(GATE_SOURCES) $(LIBRARY) cells/array16x8/floorplan.py
	$(PYTHON) $(REPLICA_DIR)/layout.py $@
