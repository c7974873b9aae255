# ============================================================================
# leakage.mk  Currents into G and the 5 ms hold, extracted core
# ============================================================================

LEAKAGE_BUILD   := build/leakage
LEAKAGE_NETLIST ?= build/extracted/memory_core.spice

.PHONY: leakage

# ----------------------------------------------------------------------------
# Extracted core
# ----------------------------------------------------------------------------
build/extracted/memory_core.spice: gds
	$(SIGNOFF) extract signoff/memory_core.toml memory_core

# ----------------------------------------------------------------------------
# Deck, run and table
# ----------------------------------------------------------------------------
# The tables go to doc/records/leakage.rst and leakage_hold.rst.
# The kit's spinit goes into the run folder as .spiceinit, because its
# compatibility mode must be set before ngspice reads the models.
leakage: $(LEAKAGE_NETLIST)
	@mkdir -p $(LEAKAGE_BUILD)
	cp $(PDK_ROOT)/sky130A/libs.tech/combined/spinit $(LEAKAGE_BUILD)/.spiceinit
	$(PYTHON) scripts/leakage.py deck $(LEAKAGE_NETLIST) $(LEAKAGE_BUILD)/leakage.sp
	cd $(LEAKAGE_BUILD) && $(NGSPICE) leakage.sp < /dev/null > leakage.log 2>&1
	$(PYTHON) scripts/leakage.py report $(LEAKAGE_NETLIST) $(LEAKAGE_BUILD)/leakage.log --rst doc/records/leakage.rst --hold-rst doc/records/leakage_hold.rst
