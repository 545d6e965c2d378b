# gm/Id tables, comparator sizing and the convert post script

GMID_DIR := $(BUILD)/gmid
GMID_CONTEXTS := tt pair tail ss_cold ss_hot ff_hot
GMID_TABLES := $(foreach context,$(GMID_CONTEXTS),$(GMID_DIR)/nfet_01v8_$(context).gmid $(GMID_DIR)/pfet_01v8_$(context).gmid)

BUILD_TARGETS += gmid-tables
TEST_TARGETS += gmid-test gmid-table-check convert-post-test

.PHONY: gmid-tables gmid-test gmid-table-check comparator-sizing convert-post-test

gmid-tables: $(GMID_TABLES)

# One ngspice run writes both polarities of a context.
$(GMID_DIR)/nfet_01v8_%.gmid $(GMID_DIR)/pfet_01v8_%.gmid: tools/gmid/sweep.tcl tools/gmid/gmid.tcl
	$(TCLSH) tools/gmid/sweep.tcl -out $(GMID_DIR) -ngspice $(NGSPICE) $*

# Prints the sizes and exits 1 while any target is missed on the tables.
comparator-sizing: $(GMID_TABLES) tools/gmid/size_comparator.tcl
	$(TCLSH) tools/gmid/size_comparator.tcl -tables $(GMID_DIR) > $(GMID_DIR)/comparator_sizing.txt; \
		status=$$?; cat $(GMID_DIR)/comparator_sizing.txt; exit $$status

gmid-test:
	$(TCLSH) tests/gmid.test

# Every stored point must lie on the strong-inversion side of the sweep data.
gmid-table-check: $(GMID_TABLES) tools/gmid/check_tables.tcl
	$(TCLSH) tools/gmid/check_tables.tcl $(GMID_TABLES)

convert-post-test:
	$(PYTHON) -m unittest discover -s tests -p 'test_convert_post.py'
