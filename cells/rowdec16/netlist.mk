# rowdec16: schematic, netlist and layout

ROWDEC16_DIR := cells/rowdec16

$(ROWDEC16_DIR)/rowdec16.sch $(ROWDEC16_DIR)/rowdec16.sym &: $(ROWDEC16_DIR)/schematic.py $(ROWDEC16_DIR)/decoder.py $(GATE_SOURCES) alsike/xschem.py
	$(PYTHON) $(ROWDEC16_DIR)/schematic.py
	@touch $(ROWDEC16_DIR)/rowdec16.sch $(ROWDEC16_DIR)/rowdec16.sym

build/netlist/rowdec16.spice: $(ROWDEC16_DIR)/rowdec16.sch $(GATE_CELLS:%=$(GATES_DIR)/%.sch) $(GATE_CELLS:%=$(GATES_DIR)/%.sym) $(ROWDEC16_DIR)/xschemrc
	@mkdir -p $(@D) $$HOME/.xschem
	$(XSCHEM) -n -s -q -x -r --rcfile $(ROWDEC16_DIR)/xschemrc \
	  --tcl 'set lvs_netlist 1; set undo_type memory; set bespice_listen_port {}' \
	  -o $(@D) -N $(@F).tmp $< </dev/null || { rm -f $@.tmp; exit 1; }
	@grep -qs '^\.subckt rowdec16 ' $@.tmp || { echo "$@: xschem did not write the rowdec16 subcircuit" >&2; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

build/gds/rowdec16.gds: $(ROWDEC16_DIR)/layout.py $(ROWDEC16_DIR)/decoder.py $(GATE_SOURCES) $(LIBRARY) cells/array16x8/floorplan.py
	$(PYTHON) $(ROWDEC16_DIR)/layout.py $@
