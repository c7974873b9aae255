# ============================================================================
# Makefile  Build, tests and sign-off of the ambient memory
# ============================================================================
SIGNOFF := signoff
CONFIG  := signoff/ambient_memory.toml
CONFIGS := signoff/memory_core.toml signoff/ambient_memory.toml signoff/channel_macro.toml signoff/pair_macro.toml
PYTHON  := python3

.PHONY: all test test-measure signoff channel clean

all: rtl gds

include rtl/rtl.mk
include layout/layout.mk
include scripts/records.mk
include flow/flow.mk

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------
# Two LED pulses over 5 uA of ambient at the typical corner.
channel: rtl gds
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
# The open items are printed whatever the verdict.
test: test-measure test-rtl cosim-rtl
	@status=0; $(MAKE) --no-print-directory signoff || status=1; cat signoff/pending; exit $$status

test-measure:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Every configuration runs whole, and the target fails if any does.
signoff: rtl gds lef
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

clean:
	rm -rf build
