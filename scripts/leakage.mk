# ============================================================================
# leakage.mk  Currents into G and the 5 ms hold, extracted blocks
# ============================================================================

EXTRACTED       := $(DRAWN:%=build/extracted/%.spice)
LEAKAGE_BUILD   := build/leakage
LEAKAGE_NETLIST ?= build/extracted/memory_core.spice
LEAKAGE_BLOCKS  ?= build/extracted/cascode_bias.spice build/extracted/switch_drivers.spice

.PHONY: leakage

# ----------------------------------------------------------------------------
# Extracted blocks
# ----------------------------------------------------------------------------
$(EXTRACTED): build/extracted/%.spice: gds
	$(SIGNOFF) extract signoff/memory_core.toml $*

# ----------------------------------------------------------------------------
# Deck, run and table
# ----------------------------------------------------------------------------
# The tables go to doc/records/leakage.rst and leakage_hold.rst.
# The kit's spinit goes into the run folder as .spiceinit, because its
# compatibility mode must be set before ngspice reads the models.
leakage: $(LEAKAGE_NETLIST) $(LEAKAGE_BLOCKS)
	@mkdir -p $(LEAKAGE_BUILD)
	cp $(PDK_ROOT)/sky130A/libs.tech/combined/spinit $(LEAKAGE_BUILD)/.spiceinit
	$(PYTHON) scripts/leakage.py deck $(LEAKAGE_NETLIST) $(LEAKAGE_BUILD)/leakage.sp --blocks $(LEAKAGE_BLOCKS)
	cd $(LEAKAGE_BUILD) && $(NGSPICE) leakage.sp < /dev/null > leakage.log 2>&1
	$(PYTHON) scripts/leakage.py report $(LEAKAGE_NETLIST) $(LEAKAGE_BUILD)/leakage.log --blocks $(LEAKAGE_BLOCKS) --rst doc/records/leakage.rst --hold-rst doc/records/leakage_hold.rst
