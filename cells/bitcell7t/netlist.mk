# bitcell7t and its replica and dummy variants: schematic netlists

BITCELL7T_DIR := cells/bitcell7t
XSCHEM ?= xschem

BITCELL7T_VARIANTS := bitcell7t bitcell7t_replica bitcell7t_replica_load bitcell7t_dummy
PORTS_bitcell7t := BL WL W WB VDD VSS
PORTS_bitcell7t_replica := BL RWL W WB VDD VSS
PORTS_bitcell7t_replica_load := BL W WB VDD VSS
PORTS_bitcell7t_dummy := DWL W WB VDD VSS

# The device models and widths of the drawings follow cell.py, the one place where
# the flavours are chosen.
$(BITCELL7T_VARIANTS:%=$(BITCELL7T_DIR)/%.sch) &: $(BITCELL7T_DIR)/cell.py $(BITCELL7T_DIR)/schematic.py
	$(PYTHON) $(BITCELL7T_DIR)/schematic.py
	@touch $(BITCELL7T_VARIANTS:%=$(BITCELL7T_DIR)/%.sch)

# We netlist in LVS mode. It writes the top level as a .subckt with no .end,
# and uses the kit's short device lines (W, L, nf, m), so DC results match the
# hand-sized reference cell. xschem can exit without a netlist when HOME has no
# .xschem folder, so the folder is created first.
$(BITCELL7T_VARIANTS:%=build/netlist/%.spice): build/netlist/%.spice: $(BITCELL7T_DIR)/%.sch $(BITCELL7T_DIR)/%.sym $(BITCELL7T_DIR)/xschemrc
	@mkdir -p $(@D) $$HOME/.xschem
	$(XSCHEM) -n -s -q -x -r --rcfile $(BITCELL7T_DIR)/xschemrc \
	  --tcl 'set lvs_netlist 1; set undo_type memory; set bespice_listen_port {}' \
	  -o $(@D) -N $(@F).tmp $< </dev/null || { rm -f $@.tmp; exit 1; }
	@grep -qsx '\.subckt $* $(PORTS_$*)' $@.tmp && \
	  test "$$(grep -c '^XM[1-7] ' $@.tmp)" -eq 7 || \
	  { echo "$@: xschem did not write the $* subcircuit with ports $(PORTS_$*)" >&2; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@
