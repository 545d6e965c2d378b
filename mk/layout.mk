# Drawn cells' layouts, and the comparator's picture

MAGIC ?= magic
KLAYOUT ?= klayout
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := $(BUILD)/layout

BUILD_TARGETS += $(LAYOUT_DIR)/comparator.gds

.PHONY: comparator-picture

# Every cell's script writes its GDS as its last step, so a script that stops
# early leaves none.
$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/primitives.tcl mk/layout.mk
	rm -f $@
	mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/$*.tcl \
		< /dev/null > $*.log 2>&1
	@test -s $@ || { cat $(LAYOUT_DIR)/$*.log; echo "magic wrote no $@"; exit 1; }

# Picture for the documents, not part of make check
comparator-picture: $(LAYOUT_DIR)/comparator.gds layout/cell_png.py
	$(KLAYOUT) -zz -rd gds=$(LAYOUT_DIR)/comparator.gds -rd png=doc/comparator_layout.png -rd size=600x800 -r layout/cell_png.py
