# Offset sigma from 200 fixed-seed samples on the extraction, with its
# confidence bounds. It takes about 14 minutes on two cores, so it is no part of
# make check.

OFFSET_SAMPLES := 200
OFFSET_JOBS ?= 2
OFFSET_DIR := $(BUILD)/offset_$(OFFSET_SAMPLES)

TEST_TARGETS += sigma-bounds-test

.PHONY: offset-200 sigma-bounds-test

# The bounds come from every sample's log, so a sample that failed stops the
# target even when signoff has judged the row.
offset-200: $(NETLIST_DIR)/comparator.spice $(LAYOUT_DIR)/comparator.gds
	-$(SIGNOFF) sim signoff/jurvane.toml comparator_offset --corner tt --samples $(OFFSET_SAMPLES) \
		-j $(OFFSET_JOBS) --out $(OFFSET_DIR) > $(OFFSET_DIR).log 2>&1
	tail -n 3 $(OFFSET_DIR).log
	$(PYTHON) tools/sigma_bounds.py $(OFFSET_DIR)/spec/comparator_offset --figure offset_mv --samples $(OFFSET_SAMPLES)

sigma-bounds-test:
	$(PYTHON) -m unittest discover -s tests -p 'test_sigma_bounds.py'
