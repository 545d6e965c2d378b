# Sampler and capacitor array

ARRAY_CELLS := sampler
ARRAY_NETLISTS := $(ARRAY_CELLS:%=$(BUILD)/netlist/%.spice)
ARRAY_WORK := $(BUILD)/array
ARRAY_XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

BUILD_TARGETS += $(ARRAY_NETLISTS)
TEST_TARGETS += test-cdac test-dac-drivers

# The cell is placed alone in a wrapper with a pin on every port, because only a
# subcircuit below the top level gets its symbol's parameters on its .subckt line.
$(ARRAY_NETLISTS): $(BUILD)/netlist/%.spice: xschem/%.sch xschem/%.sym mk/array.mk
	@mkdir -p $(HOME)/.xschem $(ARRAY_WORK) $(@D)
	awk -v symbol="$(CURDIR)/xschem/$*.sym" ' \
	  BEGIN { print "v {xschem version=3.4.5 file_version=1.2}"; print "G {}"; print "K {}"; \
	          print "V {}"; print "S {}"; print "E {}"; \
	          print "C {" symbol "} 0 0 0 0 {name=x1}" } \
	  /^B 5 / { match($$0, /name=[^ }]+/); pin = substr($$0, RSTART + 5, RLENGTH - 5); \
	            printf "C {iopin.sym} %g %g 0 0 {name=p%d lab=%s}\n", ($$3 + $$5) / 2, ($$4 + $$6) / 2, ++count, pin }' \
	  xschem/$*.sym > $(ARRAY_WORK)/$*_wrapper.sch
	$(XSCHEM) -n -s -q -x --rcfile $(ARRAY_XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/$(ARRAY_WORK) -N $*_wrapper.spice $(CURDIR)/$(ARRAY_WORK)/$*_wrapper.sch
	awk '/^\.subckt $* /, /^\.ends/' $(ARRAY_WORK)/$*_wrapper.spice > $@.tmp
	grep -q '^\.subckt $* ' $@.tmp && grep -q '^\.ends' $@.tmp
	mv $@.tmp $@

# Generated array against the committed copy
.PHONY: test-cdac
test-cdac:
	@mkdir -p $(ARRAY_WORK)
	$(PYTHON) spice/cdac.py $(ARRAY_WORK)/cdac.spice
	cmp spice/cdac.spice $(ARRAY_WORK)/cdac.spice

# Generated drivers against the committed copy
.PHONY: test-dac-drivers
test-dac-drivers:
	@mkdir -p $(ARRAY_WORK)
	$(PYTHON) spice/dac_drivers.py $(ARRAY_WORK)/dac_drivers.spice
	cmp spice/dac_drivers.spice $(ARRAY_WORK)/dac_drivers.spice
