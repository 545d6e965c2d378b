# DAC drivers layout (one array side) and its picture

BUILD_TARGETS += $(LAYOUT_DIR)/dac_drivers.gds

.PHONY: dac-drivers-picture

# Picture for the documents, not part of make check
dac-drivers-picture: $(LAYOUT_DIR)/dac_drivers.gds layout/cell_png.py
	$(KLAYOUT) -zz -rd gds=$(LAYOUT_DIR)/dac_drivers.gds -rd png=doc/dac_drivers_layout.png -rd size=560x1000 -r layout/cell_png.py
