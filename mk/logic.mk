# SAR logic: d_cosim library and unit tests

IVERILOG ?= iverilog
VVP ?= vvp
VERILATOR ?= verilator

LOGIC_RTL := rtl/clock_gate.sv rtl/sar_logic.sv
LOGIC_COSIM_RTL := rtl/sar_logic_cosim.sv
LOGIC_COSIM_DIR := $(BUILD)/cosim
LOGIC_COSIM_SO := $(LOGIC_COSIM_DIR)/sar_logic_cosim.so
LOGIC_SMOKE_DIR := $(LOGIC_COSIM_DIR)/smoke

BUILD_TARGETS += $(LOGIC_COSIM_SO)
TEST_TARGETS += logic-test logic-bench-test

.PHONY: logic-test logic-lint logic-tb logic-smoke logic-reset-test logic-flow-test logic-flow logic-bench logic-bench-test

# d_cosim library
# vlnggen names its output after the first .v argument and exits 0 even when
# Verilator fails, so the wrapper goes in through a .v link and the result is
# checked. The port map check guards the bit order that spice/sar_logic.spice
# assumes.
$(LOGIC_COSIM_SO): $(LOGIC_RTL) $(LOGIC_COSIM_RTL) mk/logic.mk
	rm -rf $(LOGIC_COSIM_DIR)/sar_logic_cosim_obj_dir $@
	mkdir -p $(LOGIC_COSIM_DIR)
	ln -sf $(abspath $(LOGIC_COSIM_RTL)) $(LOGIC_COSIM_DIR)/sar_logic_cosim.v
	cd $(LOGIC_COSIM_DIR) && $(NGSPICE) vlnggen sar_logic_cosim.v $(abspath $(LOGIC_RTL)) > vlnggen.log 2>&1
	@test -f $@ || { cat $(LOGIC_COSIM_DIR)/vlnggen.log; echo "vlnggen made no $@"; exit 1; }
	@grep -qx 'VL_DATA(8,inputs,2,0)' $(LOGIC_COSIM_DIR)/sar_logic_cosim_obj_dir/inputs.h \
		&& grep -qx 'VL_DATA(,outputs,31,0)' $(LOGIC_COSIM_DIR)/sar_logic_cosim_obj_dir/outputs.h \
		&& test $$(grep -c VL_DATA $(LOGIC_COSIM_DIR)/sar_logic_cosim_obj_dir/inputs.h $(LOGIC_COSIM_DIR)/sar_logic_cosim_obj_dir/outputs.h \
			$(LOGIC_COSIM_DIR)/sar_logic_cosim_obj_dir/inouts.h | awk -F: '{n += $$2} END {print n}') -eq 2 \
		|| { rm -f $@; echo "unexpected d_cosim port map in $(LOGIC_COSIM_DIR)/sar_logic_cosim_obj_dir"; exit 1; }

# Unit tests
logic-test: logic-lint logic-tb logic-smoke logic-reset-test logic-flow-test

logic-lint:
	$(VERILATOR) --lint-only -Wall --top-module sar_logic $(LOGIC_RTL)

logic-tb: $(LOGIC_RTL) tests/sar_logic_tb.sv
	mkdir -p $(BUILD)/logic
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $(BUILD)/logic/sar_logic_tb.vvp $(LOGIC_RTL) tests/sar_logic_tb.sv
	$(VVP) -n $(BUILD)/logic/sar_logic_tb.vvp | tee $(BUILD)/logic/sar_logic_tb.log
	@grep -Eqx '[0-9]+ passed, 0 failed' $(BUILD)/logic/sar_logic_tb.log \
		|| { echo "sar_logic_tb did not pass"; exit 1; }

# The deck and its subcircuit name the library under $ROOT, so copies with the
# repository path filled in are simulated.
logic-smoke: $(LOGIC_COSIM_SO) spice/sar_logic.spice tests/cosim_smoke.sp
	mkdir -p $(LOGIC_SMOKE_DIR)
	sed 's|$$ROOT|$(CURDIR)|g' spice/sar_logic.spice > $(LOGIC_SMOKE_DIR)/sar_logic.spice
	sed -e 's|$$ROOT/spice/sar_logic.spice|$(abspath $(LOGIC_SMOKE_DIR))/sar_logic.spice|' \
		-e 's|$$ROOT|$(CURDIR)|g' tests/cosim_smoke.sp > $(LOGIC_SMOKE_DIR)/cosim_smoke.sp
	cd $(LOGIC_SMOKE_DIR) && $(NGSPICE) -b cosim_smoke.sp > cosim_smoke.log 2>&1 \
		|| { cat cosim_smoke.log; echo "cosim_smoke failed"; exit 1; }
	@grep -E 'conversion|delay_ns|rise_ns|failures' $(LOGIC_SMOKE_DIR)/cosim_smoke.log
	@grep -qx 'cosim_smoke failures 0' $(LOGIC_SMOKE_DIR)/cosim_smoke.log \
		|| { echo "cosim_smoke did not pass"; exit 1; }

# Reset bench on clean and faulty copies of the RTL, and the flow's report reader
logic-reset-test:
	$(PYTHON) -m unittest discover -s tests -p 'test_logic_reset.py'

logic-flow-test:
	$(PYTHON) -m unittest discover -s tests -p 'test_flow_figures.py'

# OpenROAD flow by hand, in build/flow/orfs
logic-flow:
	flow/run.sh

# Self-checking bench around the model, as signoff runs it
logic-bench:
	bash benches/logic_bench.sh

logic-bench-test:
	bash tests/test_logic_bench.sh
