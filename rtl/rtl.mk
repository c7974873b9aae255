# ============================================================================
# rtl.mk  Sequencer RTL build, Icarus test and d_cosim run
# ============================================================================

RTL_BUILD   := build/rtl
COSIM_BUILD := build/cosim
IVERILOG    := iverilog -g2012
VVP         := vvp -n
NGSPICE     := ngspice -b

# The sequencer bench of signoff/ambient_memory.toml sets this folder to its
# own run folder.
SEQUENCER_TB_DIR     ?= $(RTL_BUILD)
SEQUENCER_TB_SOURCES := rtl/phase_sequencer.sv model/memory_model.sv tests/rtl/phase_sequencer_tb.sv

.PHONY: rtl test-rtl sequencer-bench cosim-rtl

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
rtl: $(RTL_BUILD)/phase_sequencer.vvp

# The d_cosim build runs the sequencer inside the benches' harness.
$(RTL_BUILD)/phase_sequencer.vvp: rtl/phase_sequencer.sv benches/sequencer_harness.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s sequencer_harness -o $@ $^

$(SEQUENCER_TB_DIR)/phase_sequencer_tb.vvp: $(SEQUENCER_TB_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

# ----------------------------------------------------------------------------
# Icarus test
# ----------------------------------------------------------------------------
# The log is checked for the closing line as well as the exit status, so a
# testbench that stops early also fails.
# Runs the bench, prints its log, and passes on exit status at most $(1)
# with a closing line that ends in $(2) failed.
define run_sequencer_tb
	$(VVP) $< > $(SEQUENCER_TB_DIR)/sequencer_test.log; status=$$?; \
	cat $(SEQUENCER_TB_DIR)/sequencer_test.log; \
	test $$status -le $(1) && grep -q '^sequencer_test: [0-9]* passed, $(2) failed$$' $(SEQUENCER_TB_DIR)/sequencer_test.log
endef

test-rtl: $(SEQUENCER_TB_DIR)/phase_sequencer_tb.vvp
	$(call run_sequencer_tb,0,0)

# The sign-off run of the same bench. Failed checks are its figure, so it
# exits 0 with them and fails only when the closing line is missing.
sequencer-bench: $(SEQUENCER_TB_DIR)/phase_sequencer_tb.vvp
	$(call run_sequencer_tb,1,[0-9]*)

# ----------------------------------------------------------------------------
# d_cosim run
# ----------------------------------------------------------------------------
# The deck runs in its own folder with a link to the .vvp and $ROOT taken
# out of the path, because ngspice lowers the case of the sim_args path.
# Standard input is closed because ngspice waits on it when the .vvp is
# missing.
cosim-rtl: $(RTL_BUILD)/phase_sequencer.vvp
	@mkdir -p $(COSIM_BUILD)
	ln -sf ../rtl/phase_sequencer.vvp $(COSIM_BUILD)/phase_sequencer.vvp
	sed 's|$$ROOT/build/rtl/||' benches/sequencer_rtl.inc > $(COSIM_BUILD)/sequencer_rtl.inc
	sed 's|\.\./\.\./benches/||' tests/cosim/sequencer_cosim.sp > $(COSIM_BUILD)/sequencer_cosim.sp
	cd $(COSIM_BUILD) && $(NGSPICE) sequencer_cosim.sp < /dev/null > sequencer_cosim.log 2>&1; \
	status=$$?; grep -E '^(track_fall|read_rise|led_on_rise|keep_fall|keep_rise|track_rise) *=' sequencer_cosim.log; \
	test $$status -eq 0 && test $$(grep -cE '^(track_fall|read_rise|led_on_rise|keep_fall|keep_rise|track_rise) *=' sequencer_cosim.log) -eq 6
