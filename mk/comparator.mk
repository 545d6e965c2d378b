# Comparator netlist

NETLIST_DIR := $(BUILD)/netlist
XSCHEM_RC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

BUILD_TARGETS += $(NETLIST_DIR)/comparator.spice

# xschem keeps state under $HOME/.xschem and exits 1 with no netlist when it
# is missing, so the folder is made first.
$(NETLIST_DIR)/comparator.spice: xschem/comparator.sch
	mkdir -p $(NETLIST_DIR) $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set undo_type memory; set top_subckt 1' \
		-o $(NETLIST_DIR) $< > $(NETLIST_DIR)/comparator.log 2>&1
	@grep -q '^\*\*\.subckt comparator vdd vss inp inn ibias preamp_en latch_clk decision$$' $@ \
		|| { cat $(NETLIST_DIR)/comparator.log; echo "xschem wrote no comparator subcircuit"; exit 1; }
