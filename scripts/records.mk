# ============================================================================
# records.mk  Records too long for CI, and the results tables
# ============================================================================
RECORDS         := build/records
HEADROOM_RUNS   := --corner tt,ss,sf,fs --at iin=1e-6,5e-6,10e-6,11e-6
NOISE_RUNS      := --corner tt,ss,ff --at iin=1e-6,5e-6,10e-6
EXTRACTED       := $(DRAWN:%=build/extracted/%.spice)
LEAKAGE_BUILD   := build/leakage
LEAKAGE_NETLIST ?= build/extracted/memory_core.spice
LEAKAGE_BLOCKS  ?= build/extracted/cascode_bias.spice build/extracted/keepalive_source.spice \
                   build/extracted/switch_drivers.spice
LEAKAGE_CORNERS := tt ff
MODEL_RECORDS   := build/records/model
MODEL_TABLES    := doc/records
REJECTION_BUILD := build/records/rejection
REJECTION_NETLIST ?= schematic

.PHONY: cap-comparison crossings leakage headroom noise channel-plot loop-plot results
.PHONY: model-records model-parameters model-current model-hold model-plots
.PHONY: rejection rejection-plot

# ----------------------------------------------------------------------------
# Support capacitor
# ----------------------------------------------------------------------------
# Six runs measure the gate capacitance on G in track (three conditions,
# 1 and 10 uA), and the MIM is sized from the pair's at tt, 10 uA. Then the
# hold bench runs with the pair, the MIM and none: 3 options x 3 conditions
# x 3 holds, three runs at a time. The tables go to doc/records/cap_*.rst.
cap-comparison: gds
	rm -rf $(RECORDS)/cap
	$(PYTHON) scripts/cap_comparison.py --signoff $(SIGNOFF) --out $(RECORDS)/cap --rst doc/records

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# Four corners x eleven runs, one at a time, each a separate signoff run so
# that its row verdict belongs to that run alone. Kept out of CI. The worst
# of each check goes to doc/records/crossings.rst, with failed runs as failed.
crossings: rtl gds
	rm -rf $(RECORDS)/crossings
	$(PYTHON) scripts/crossings.py --signoff $(SIGNOFF) --out $(RECORDS)/crossings --rst doc/records/crossings.rst

# ----------------------------------------------------------------------------
# Extracted blocks
# ----------------------------------------------------------------------------
$(EXTRACTED): build/extracted/%.spice: gds
	$(SIGNOFF) extract signoff/memory_core.toml $*

# ----------------------------------------------------------------------------
# Leakage into G
# ----------------------------------------------------------------------------
# One deck a corner, tt and ff, each with its tables in
# doc/records/leakage_<corner>.rst and leakage_hold_<corner>.rst. The kit's
# spinit goes into the run folder as .spiceinit, because its compatibility
# mode must be set before ngspice reads the models. Both corners run, and
# the target fails afterwards if either did.
leakage: $(LEAKAGE_NETLIST) $(LEAKAGE_BLOCKS)
	@mkdir -p $(LEAKAGE_BUILD)
	cp $(PDK_ROOT)/sky130A/libs.tech/combined/spinit $(LEAKAGE_BUILD)/.spiceinit
	status=0; for corner in $(LEAKAGE_CORNERS); do \
		$(PYTHON) scripts/leakage.py deck $(LEAKAGE_NETLIST) $(LEAKAGE_BUILD)/leakage_$$corner.sp --corner $$corner --blocks $(LEAKAGE_BLOCKS) && \
		(cd $(LEAKAGE_BUILD) && $(NGSPICE) leakage_$$corner.sp < /dev/null > leakage_$$corner.log 2>&1) && \
		$(PYTHON) scripts/leakage.py report $(LEAKAGE_NETLIST) $(LEAKAGE_BUILD)/leakage_$$corner.log --blocks $(LEAKAGE_BLOCKS) --rst doc/records/leakage_$$corner.rst --hold-rst doc/records/leakage_hold_$$corner.rst || status=1; \
	done; exit $$status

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

# ----------------------------------------------------------------------------
# Channel waveform
# ----------------------------------------------------------------------------
# Waveform of the two pulses at tt for the datasheet. matplotlib is needed
# here alone.
channel-plot: rtl gds
	$(SIGNOFF) sim $(CONFIG) channel --corner tt
	$(PYTHON) scripts/channel_plot.py --vdd 1.8 --png doc/channel_waveform.png build/signoff/ambient_memory.sim.channel/spec/channel/tt/pulse.dat

# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------
# Return ratio of the track loop at ss and 11 uA, where the crossover is
# highest. matplotlib is needed here alone.
loop-plot: gds
	$(SIGNOFF) sim $(CONFIG) loop --corner ss --at iin=11e-6 --out $(RECORDS)/loop
	$(PYTHON) scripts/loop_plot.py --title "ss, 11 uA" --png doc/loop_gain.png $(RECORDS)/loop/spec/loop/ss_iin_1.1e-05/loop_voltage.dat $(RECORDS)/loop/spec/loop/ss_iin_1.1e-05/loop_current.dat

# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------
# The model bench runs at the five corners, one at a time, and each corner's
# parameter file is kept for the sweeps. Kept out of CI.
# The datasheet's table, doc/records/model_parameters.rst, is made from the
# CSV even when a corner failed, which it shows as failed.
model-parameters: gds
	@mkdir -p $(MODEL_TABLES)
	status=0; \
	$(PYTHON) scripts/model_records.py parameters --signoff $(SIGNOFF) --out $(MODEL_RECORDS) --table $(MODEL_TABLES)/model_parameters || status=1; \
	$(PYTHON) scripts/model_records.py rst --table $(MODEL_TABLES)/model_parameters --rst $(MODEL_TABLES)/model_parameters.rst || status=1; \
	exit $$status

# ----------------------------------------------------------------------------
# Model sweeps
# ----------------------------------------------------------------------------
# Both run the model in Icarus on the parameter files of model-parameters. A
# corner without one is recorded as failed.
model-current:
	@mkdir -p $(MODEL_TABLES)
	$(PYTHON) scripts/model_records.py current --out $(MODEL_RECORDS) --table $(MODEL_TABLES)/model_current

model-hold:
	@mkdir -p $(MODEL_TABLES)
	$(PYTHON) scripts/model_records.py hold --out $(MODEL_RECORDS) --table $(MODEL_TABLES)/model_hold

# ----------------------------------------------------------------------------
# Model plots
# ----------------------------------------------------------------------------
# matplotlib is needed here alone.
model-plots:
	$(PYTHON) scripts/model_records.py plot --table $(MODEL_TABLES)/model_current --png $(MODEL_TABLES)/model_current.png
	$(PYTHON) scripts/model_records.py plot --table $(MODEL_TABLES)/model_hold --png $(MODEL_TABLES)/model_hold.png

# ----------------------------------------------------------------------------
# All model records
# ----------------------------------------------------------------------------
# Every step runs, and the target fails afterwards if any did.
model-records:
	status=0; \
	for target in model-parameters model-current model-hold model-plots; do \
		$(MAKE) --no-print-directory $$target || status=1; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Ambient rejection
# ----------------------------------------------------------------------------
# The model bench at the five corners, the model over frequency and phase
# for one channel and the pair, and the transistor check at tt, tabled in
# doc/records/rejection.rst. The blocks are simulated from their schematics
# unless REJECTION_NETLIST=extracted. Every step runs, and the target fails
# afterwards if any did. Kept out of CI.
rejection: rtl $(if $(filter extracted,$(REJECTION_NETLIST)),gds)
	rm -rf $(REJECTION_BUILD)
	@mkdir -p $(REJECTION_BUILD) doc/records
	status=0; \
	$(PYTHON) scripts/rejection.py parameters --signoff $(SIGNOFF) --netlist $(REJECTION_NETLIST) --out $(REJECTION_BUILD) || status=1; \
	$(PYTHON) scripts/rejection.py sweep --out $(REJECTION_BUILD) || status=1; \
	$(PYTHON) scripts/rejection.py check --signoff $(SIGNOFF) --netlist $(REJECTION_NETLIST) --out $(REJECTION_BUILD) || status=1; \
	$(PYTHON) scripts/rejection.py rst --out $(REJECTION_BUILD) --rst doc/records/rejection.rst || status=1; \
	exit $$status

# doc/rejection.png from the tables of make rejection. matplotlib is needed
# here alone.
rejection-plot:
	$(PYTHON) scripts/rejection.py plot --out $(REJECTION_BUILD) --png doc/rejection.png

# ----------------------------------------------------------------------------
# Results tables
# ----------------------------------------------------------------------------
# RUN is the root of a clone in which make signoff has run. The README's
# section between its markers, doc/results.rst and the overload table in
# doc/results_overload.rst are rewritten from it.
# Every condition of the keep-alive, loop margin, held noise and three-sigma
# rows, and of the pair's rows at the corners, goes to doc/results_<row>.rst.
RESULT_CONDITIONS := keepalive_current track_loop_margin held_noise channel_three_sigma
PAIR_CONDITIONS   := pair_channel pair_flicker pair_crosstalk pair_open

results:
	@test -n "$(RUN)" || { echo "usage: make results RUN=<root of a clone that ran make signoff>" >&2; exit 1; }
	$(PYTHON) scripts/results.py --run $(RUN) --readme README.md --rst doc/results.rst --overload doc/results_overload.rst $(foreach row,$(RESULT_CONDITIONS),--condition $(row)=doc/results_$(row).rst) $(foreach row,$(PAIR_CONDITIONS),--condition pair_macro:$(row)=doc/results_$(row).rst)
