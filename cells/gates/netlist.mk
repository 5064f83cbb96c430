# gates of the periphery: schematics, netlists and layouts

GATES_DIR := cells/gates
GATE_CELLS := inv_n420_p630 tg_n420_p630 dff_n420_p630 dff_n420_p630_h4 latch_n420_p630 nand2_n420_p420 nand3_n650_p420 nor2_n420_p420 \
  inv_n420_p630_x2 inv_n420_p630_x3 pullup_p630_x2 inv_n650_p630 tg_n650_p630 skew_n420_p630svt_s4x4 \
  starved_n420_p630svt_w250 fill_x1 fill_x2 gap_w270
GATE_SOURCES := $(GATES_DIR)/library.py alsike/layout/gates.py

# The schematics and symbols are typed out from the device lists and committed.
$(GATE_CELLS:%=$(GATES_DIR)/%.sch) $(GATE_CELLS:%=$(GATES_DIR)/%.sym) &: $(GATE_SOURCES) $(GATES_DIR)/schematic.py alsike/xschem.py
	$(PYTHON) $(GATES_DIR)/schematic.py
	@touch $(GATE_CELLS:%=$(GATES_DIR)/%.sch) $(GATE_CELLS:%=$(GATES_DIR)/%.sym)

# Netlisted in LVS mode, like the bitcell. A gate made of gates brings their subcircuits along.
$(GATE_CELLS:%=build/netlist/%.spice): build/netlist/%.spice: $(GATE_CELLS:%=$(GATES_DIR)/%.sch) $(GATES_DIR)/xschemrc
	@mkdir -p $(@D) $$HOME/.xschem
	$(XSCHEM) -n -s -q -x -r --rcfile $(GATES_DIR)/xschemrc \
	  --tcl 'set lvs_netlist 1; set undo_type memory; set bespice_listen_port {}' \
	  -o $(@D) -N $(@F).tmp $(GATES_DIR)/$*.sch </dev/null || { rm -f $@.tmp; exit 1; }
	@grep -qs '^\.subckt $* ' $@.tmp || { echo "$@: xschem did not write the $* subcircuit" >&2; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

$(GATE_CELLS:%=build/gds/%.gds): build/gds/%.gds: $(GATES_DIR)/layout.py $(GATE_SOURCES) $(LIBRARY)
	$(PYTHON) $(GATES_DIR)/layout.py $@ --gate $*
