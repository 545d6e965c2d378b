# Jurvane build and checks

PYTHON ?= python3
NGSPICE ?= ngspice
TCLSH ?= tclsh
XSCHEM ?= xschem
SIGNOFF ?= signoff
BUILD ?= build
export TMPDIR ?= /tmp

BUILD_TARGETS :=
TEST_TARGETS :=

# The included files bring rules of their own, so the default goal is named here.
.DEFAULT_GOAL := all

include $(sort $(wildcard mk/*.mk))

CONFIGS := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))

.PHONY: all test signoff check clean

all: $(BUILD_TARGETS)

test: $(TEST_TARGETS)

# Each configuration is run whole. The pending list is printed first, because
# every row in it is still run and shown but does not fail the run.
signoff: all
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf $(BUILD)
