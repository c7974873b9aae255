# ============================================================================
# Makefile  Build, tests and sign-off of the ambient memory
# ============================================================================
SIGNOFF := signoff
CONFIG  := signoff/ambient_memory.toml
CONFIGS := signoff/memory_core.toml signoff/ambient_memory.toml
PYTHON  := python3

HEADROOM_RUNS := --corner tt,ss,sf,fs --at iin=1e-6,5e-6,10e-6,11e-6
NOISE_RUNS    := --corner tt,ss,ff --at iin=1e-6,5e-6,10e-6

.PHONY: all test test-measure signoff channel channel-plot headroom noise clean

all: rtl gds

include rtl/rtl.mk
include layout/layout.mk
include scripts/leakage.mk
include scripts/records.mk
include scripts/model.mk
include scripts/results.mk
include flow/flow.mk

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------
# Two LED pulses over 5 uA of ambient at the typical corner.
channel: rtl gds
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

# Waveform of the two pulses at tt for the datasheet. matplotlib is needed
# here alone.
channel-plot: rtl gds
	$(SIGNOFF) sim $(CONFIG) channel --corner tt
	$(PYTHON) scripts/channel_plot.py --vdd 1.8 --png doc/channel_waveform.png build/signoff/ambient_memory.sim.channel/spec/channel/tt/pulse.dat

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
# The open items are printed whatever the verdict.
test: test-measure test-rtl cosim-rtl
	@status=0; $(MAKE) --no-print-directory signoff || status=1; cat signoff/pending; exit $$status

test-measure:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Both configurations run whole, and the target fails if either does.
signoff: rtl gds
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# ----------------------------------------------------------------------------
# Design-review runs
# ----------------------------------------------------------------------------
# Saturation margins in track and read, and the X3 dump current in track,
# on the schematic at the typical, slow and skewed corners, tabled in
# doc/records/headroom.rst.
headroom:
	$(SIGNOFF) sim $(CONFIG) headroom --schematic $(HEADROOM_RUNS) --out $(RECORDS)/headroom
	$(PYTHON) scripts/sim_records.py headroom $(HEADROOM_RUNS) --out $(RECORDS)/headroom --rst doc/records/headroom.rst

# Noise estimate from .noise on the extracted blocks: the noise sampled on
# G and the output current noise in read, tabled in doc/records/noise.rst.
noise: gds
	$(SIGNOFF) sim $(CONFIG) noise $(NOISE_RUNS) --out $(RECORDS)/noise
	$(PYTHON) scripts/sim_records.py noise $(NOISE_RUNS) --out $(RECORDS)/noise --rst doc/records/noise.rst

clean:
	rm -rf build
