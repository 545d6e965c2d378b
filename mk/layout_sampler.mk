# Sampler layout and its picture

BUILD_TARGETS += $(LAYOUT_DIR)/sampler.gds

.PHONY: sampler-picture

# Run like the comparator's (mk/layout.mk): the script writes the GDS as its
# last step, so a script that stops early leaves none.
$(LAYOUT_DIR)/sampler.gds: layout/sampler.tcl layout/primitives.tcl mk/layout_sampler.mk
	rm -f $@
	mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/sampler.tcl \
		< /dev/null > sampler.log 2>&1
	@test -s $@ || { cat $(LAYOUT_DIR)/sampler.log; echo "magic wrote no $@"; exit 1; }

# Picture for the documents, not part of make check
sampler-picture: $(LAYOUT_DIR)/sampler.gds layout/cell_png.py
	$(KLAYOUT) -zz -rd gds=$(LAYOUT_DIR)/sampler.gds -rd png=doc/sampler_layout.png -rd size=800x680 -r layout/cell_png.py
