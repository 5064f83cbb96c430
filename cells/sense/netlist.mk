# sense: schematic, netlist and layout

SENSE_DIR := cells/sense

$(SENSE_DIR)/sense.sch $(SENSE_DIR)/sense.sym &: $(SENSE_DIR)/schematic.py $(SENSE_DIR)/sense.py $(GATE_SOURCES) alsike/xschem.py
	$(PYTHON) $(SENSE_DIR)/schematic.py
	@touch $(SENSE_DIR)/sense.sch $(SENSE_DIR)/sense.sym

build/netlist/sense.spice: $(SENSE_DIR)/sense.sch $(GATE_CELLS:%=$(GATES_DIR)/%.sch) $(GATE_CELLS:%=$(GATES_DIR)/%.sym) $(SENSE_DIR)/xschemrc
	@mkdir -p $(@D) $$HOME/.xschem
	$(XSCHEM) -n -s -q -x -r --rcfile $(SENSE_DIR)/xschemrc \
	  --tcl 'set lvs_netlist 1; set undo_type memory; set bespice_listen_port {}' \
	  -o $(@D) -N $(@F).tmp $< </dev/null || { rm -f $@.tmp; exit 1; }
	@grep -qs '^\.subckt sense ' $@.tmp || { echo "$@: xschem did not write the sense subcircuit" >&2; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

build/gds/sense.gds: $(SENSE_DIR)/layout.py $(SENSE_DIR)/sense.py $(GATE_SOURCES) $(LIBRARY) cells/array16x8/floorplan.py
	$(PYTHON) $(SENSE_DIR)/layout.py $@
