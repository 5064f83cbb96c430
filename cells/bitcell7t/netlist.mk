# bitcell7t schematic netlist

BITCELL7T_DIR := cells/bitcell7t
XSCHEM ?= xschem

# The device models and widths of the drawing follow cell.py, the one place where
# the flavours are chosen.
$(BITCELL7T_DIR)/bitcell7t.sch: $(BITCELL7T_DIR)/cell.py $(BITCELL7T_DIR)/schematic.py
	$(PYTHON) $(BITCELL7T_DIR)/schematic.py
	@touch $@

# We netlist in LVS mode. It writes the top level as a .subckt with no .end,
# and uses the kit's short device lines (W, L, nf, m), so DC results match the
# hand-sized reference cell. xschem can exit without a netlist when HOME has no
# .xschem folder, so the folder is created first.
build/netlist/bitcell7t.spice: $(BITCELL7T_DIR)/bitcell7t.sch $(BITCELL7T_DIR)/bitcell7t.sym $(BITCELL7T_DIR)/xschemrc
	@mkdir -p $(@D) $$HOME/.xschem
	$(XSCHEM) -n -s -q -x -r --rcfile $(BITCELL7T_DIR)/xschemrc \
	  --tcl 'set lvs_netlist 1; set undo_type memory; set bespice_listen_port {}' \
	  -o $(@D) -N $(@F).tmp $< </dev/null || { rm -f $@.tmp; exit 1; }
	@grep -qs '^\.subckt bitcell7t BL WL W WB VDD VSS$$' $@.tmp && \
	  test "$$(grep -c '^XM[1-7] ' $@.tmp)" -eq 7 || \
	  { echo "$@: xschem did not write the bitcell7t subcircuit" >&2; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@
