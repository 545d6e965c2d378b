# Sampler layout and its picture

BUILD_TARGETS += $(LAYOUT_DIR)/sampler.gds

.PHONY: sampler-picture

# Picture for the documents, not part of make check
sampler-picture: $(LAYOUT_DIR)/sampler.gds layout/cell_png.py
	$(KLAYOUT) -zz -rd gds=$(LAYOUT_DIR)/sampler.gds -rd png=doc/sampler_layout.png -rd size=800x680 -r layout/cell_png.py
