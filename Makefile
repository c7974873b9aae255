# ============================================================================
# Makefile  Build, tests and sign-off of the ambient memory
# ============================================================================
SIGNOFF := signoff
CONFIG  := signoff/ambient_memory.toml
PYTHON  := python3

.PHONY: all test test-measure signoff channel headroom clean

all: rtl

include rtl/rtl.mk
include benches/records.mk

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------
# Two LED pulses over 5 uA of ambient at the typical corner.
channel: rtl
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test: test-measure test-rtl cosim-rtl signoff
	@cat signoff/pending

test-measure:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

# ----------------------------------------------------------------------------
# Design-review runs
# ----------------------------------------------------------------------------
# Saturation margins in track and read, and the X3 dump current in track,
# on the schematic at the typical, slow and skewed corners.
headroom:
	$(SIGNOFF) sim $(CONFIG) headroom --schematic --corner tt,ss,sf,fs --at iin=1e-6,5e-6,10e-6,11e-6

clean:
	rm -rf build
