# Capacitor array layout (one side) and its picture

BUILD_TARGETS += $(LAYOUT_DIR)/cdac.gds

.PHONY: cdac-picture

# Run like the comparator's (mk/layout.mk): the script writes the GDS as its
# last step, so a script that stops early leaves none.
$(LAYOUT_DIR)/cdac.gds: layout/cdac.tcl layout/primitives.tcl mk/layout_cdac.mk
	rm -f $@
	mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/cdac.tcl \
		< /dev/null > cdac.log 2>&1
	@test -s $@ || { cat $(LAYOUT_DIR)/cdac.log; echo "magic wrote no $@"; exit 1; }

# Picture for the documents, not part of make check
cdac-picture: $(LAYOUT_DIR)/cdac.gds layout/cdac_png.py
	$(KLAYOUT) -zz -rd gds=$(LAYOUT_DIR)/cdac.gds -rd png=doc/cdac_layout.png -r layout/cdac_png.py
