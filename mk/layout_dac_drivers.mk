# DAC drivers layout (one array side) and its picture

BUILD_TARGETS += $(LAYOUT_DIR)/dac_drivers.gds

.PHONY: dac-drivers-picture

# Run like the comparator's (mk/layout.mk): the script writes the GDS as its
# last step, so a script that stops early leaves none.
$(LAYOUT_DIR)/dac_drivers.gds: layout/dac_drivers.tcl layout/primitives.tcl mk/layout_dac_drivers.mk
	rm -f $@
	mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/dac_drivers.tcl \
		< /dev/null > dac_drivers.log 2>&1
	@test -s $@ || { cat $(LAYOUT_DIR)/dac_drivers.log; echo "magic wrote no $@"; exit 1; }

# Picture for the documents, not part of make check
dac-drivers-picture: $(LAYOUT_DIR)/dac_drivers.gds layout/cell_png.py
	$(KLAYOUT) -zz -rd gds=$(LAYOUT_DIR)/dac_drivers.gds -rd png=doc/dac_drivers_layout.png -rd size=560x1000 -r layout/cell_png.py
