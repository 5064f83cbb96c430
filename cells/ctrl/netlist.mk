# ctrl: schematic, netlist and layout

CTRL_DIR := cells/ctrl

$(CTRL_DIR)/ctrl.sch $(CTRL_DIR)/ctrl.sym &: $(CTRL_DIR)/schematic.py $(CTRL_DIR)/control.py $(GATE_SOURCES) alsike/xschem.py
	$(PYTHON) $(CTRL_DIR)/schematic.py
	@touch $(CTRL_DIR)/ctrl.sch $(CTRL_DIR)/ctrl.sym

build/netlist/ctrl.spice: $(CTRL_DIR)/ctrl.sch $(GATE_CELLS:%=$(GATES_DIR)/%.sch) $(GATE_CELLS:%=$(GATES_DIR)/%.sym) $(CTRL_DIR)/xschemrc
	@mkdir -p $(@D) $$HOME/.xschem
	$(XSCHEM) -n -s -q -x -r --rcfile $(CTRL_DIR)/xschemrc \
	  --tcl 'set lvs_netlist 1; set undo_type memory; set bespice_listen_port {}' \
	  -o $(@D) -N $(@F).tmp $< </dev/null || { rm -f $@.tmp; exit 1; }
	@grep -qs '^\.subckt ctrl ' $@.tmp || { echo "$@: xschem did not write the ctrl subcircuit" >&2; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

build/gds/ctrl.gds: $(CTRL_DIR)/layout.py $(CTRL_DIR)/control.py $(GATE_SOURCES) $(LIBRARY)
	$(PYTHON) $(CTRL_DIR)/layout.py $@
