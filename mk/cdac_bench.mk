# The array's weight bench (benches/cdac_weights.sp) on known arrays of ideal
# capacitors: each case's subcircuit goes in after the bench's title line, and
# the figures that it prints are checked against the case's known answer.

CDAC_BENCH_WORK := $(BUILD)/cdac_weights

TEST_TARGETS += test-cdac-weights

# case: expected figures, each NAME=VALUE within 1e-4, or "none" for no figure
CDAC_BENCH_CASES := \
	long_msb:array_dnl_lsb=2,weight8=257,weight7=127,weight0=1,weight_dummy=1,top_parasitic_ff=50 \
	short_msb:array_dnl_lsb=4,weight8=254,weight5=34,weight6=64,top_parasitic_ff=10 \
	top_held:none

.PHONY: test-cdac-weights
test-cdac-weights:
	@mkdir -p $(CDAC_BENCH_WORK)
	@printf 'set num_threads=1\n' > $(CDAC_BENCH_WORK)/.spiceinit
	@for entry in $(CDAC_BENCH_CASES); do \
	  case=$${entry%%:*}; expected=$${entry#*:}; \
	  sed '1r tests/cases/cdac/'$$case'.spice' benches/cdac_weights.sp > $(CDAC_BENCH_WORK)/$$case.sp; \
	  SPICE_USERINIT_DIR=$(CURDIR)/$(CDAC_BENCH_WORK) $(NGSPICE) -b $(CDAC_BENCH_WORK)/$$case.sp \
	    > $(CDAC_BENCH_WORK)/$$case.log 2>&1 || { cat $(CDAC_BENCH_WORK)/$$case.log; exit 1; }; \
	  awk -v expected="$$expected" -v case="$$case" ' \
	    /^[a-z_0-9]+ = / { figures[$$1] = $$3; count++ } \
	    END { \
	      if (expected == "none") { if (count) { print case ": printed " count " figures, expected none"; exit 1 } exit 0 } \
	      n = split(expected, pairs, ","); \
	      for (i = 1; i <= n; i++) { split(pairs[i], kv, "="); \
	        if (!(kv[1] in figures)) { print case ": no " kv[1]; exit 1 } \
	        d = figures[kv[1]] - kv[2]; if (d < 0) d = -d; \
	        if (d > 1e-4) { print case ": " kv[1] " = " figures[kv[1]] ", expected " kv[2]; exit 1 } } }' \
	    $(CDAC_BENCH_WORK)/$$case.log || exit 1; \
	  echo "cdac_weights $$case: as expected"; \
	done
