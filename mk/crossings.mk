# Shortest bench of each block at the crossings of the specification's ranges.
# Outside CI, because it adds about ten minutes on 8 cores.

CROSSING_CORNERS := ss_cold_rc_low,ff_hot_low_supply,ss_hot_rc_low,ff_cold_rc_high
CROSSING_BENCHES := comparator_delay sampler dac_settling residue power_up
CROSSING_JOBS ?= $(shell nproc)

.PHONY: crossings

crossings: all
	$(SIGNOFF) sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) \
		--corner $(CROSSING_CORNERS) -j $(CROSSING_JOBS) --out $(BUILD)/crossings \
		> $(BUILD)/crossings.log 2>&1; status=$$?; cat $(BUILD)/crossings.log; exit $$status
