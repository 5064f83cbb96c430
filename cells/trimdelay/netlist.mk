# trimdelay: schematic, netlist and layout

TRIMDELAY_DIR := cells/trimdelay

$(TRIMDELAY_DIR)/trimdelay.sch $(TRIMDELAY_DIR)/trimdelay.sym &: $(TRIMDELAY_DIR)/schematic.py $(TRIMDELAY_DIR)/trimdelay.py $(GATE_SOURCES) alsike/xschem.py
	$(PYTHON) $(TRIMDELAY_DIR)/schematic.py
	@touch $(TRIMDELAY_DIR)/trimdelay.sch $(TRIMDELAY_DIR)/trimdelay.sym

build/netlist/trimdelay.spice: $(TRIMDELAY_DIR)/trimdelay.sch $(GATE_CELLS:%=$(GATES_DIR)/%.sch) $(GATE_CELLS:%=$(GATES_DIR)/%.sym) $(TRIMDELAY_DIR)/xschemrc
	@mkdir -p $(@D) $$HOME/.xschem
	$(XSCHEM) -n -s -q -x -r --rcfile $(TRIMDELAY_DIR)/xschemrc \
	  --tcl 'set lvs_netlist 1; set undo_type memory; set bespice_listen_port {}' \
	  -o $(@D) -N $(@F).tmp $< </dev/null || { rm -f $@.tmp; exit 1; }
	@grep -qs '^\.subckt trimdelay ' $@.tmp || { echo "$@: xschem did not write the trimdelay subcircuit" >&2; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

build/gds/trimdelay.gds: $(TRIMDELAY_DIR)/layout.py $(TRIMDELAY_DIR)/trimdelay.py $(GATE_SOURCES) $(LIBRARY) cells/array16x8/floorplan.py
	$(PYTHON) $(TRIMDELAY_DIR)/layout.py $@
