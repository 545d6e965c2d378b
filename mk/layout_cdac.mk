# Capacitor array layout (one side) and its picture

BUILD_TARGETS += $(LAYOUT_DIR)/cdac.gds

.PHONY: cdac-picture

$(LAYOUT_DIR)/cdac.gds: layout/cdac_unit.tcl

# Picture for the documents, not part of make check
cdac-picture: $(LAYOUT_DIR)/cdac.gds layout/cdac_png.py
	$(KLAYOUT) -zz -rd gds=$(LAYOUT_DIR)/cdac.gds -rd png=doc/cdac_layout.png -r layout/cdac_png.py

# One unit alone with its share of the column strap, extracted by Magic's
# rules for the array, so that the top-to-bottom coupling that Magic adds to
# every unit can be read. Not part of make check.
.PHONY: cdac-unit-coupling
cdac-unit-coupling: layout/cdac_lone_unit.tcl layout/cdac_unit.tcl layout/primitives.tcl
	rm -rf $(LAYOUT_DIR)/lone_unit
	mkdir -p $(LAYOUT_DIR)/lone_unit
	cd $(LAYOUT_DIR)/lone_unit && $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/cdac_lone_unit.tcl \
		< /dev/null > magic.log 2>&1
	@awk '/^C/ && (($$2 == "top" && $$3 == "bot") || ($$2 == "bot" && $$3 == "top")) { print "top to bottom, one unit:", $$4; found = 1 } \
		END { if (!found) { print "no top-to-bottom capacitor in the extraction"; exit 1 } }' \
		$(LAYOUT_DIR)/lone_unit/cdac_lone_unit.spice
