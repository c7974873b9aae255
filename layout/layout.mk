# ============================================================================
# layout.mk  GDS and picture of the drawn blocks
# ============================================================================
PYTHON_EXE ?= /opt/eda/bin/python3
GDS_BUILD  := build/gds
LEF_BUILD  := build/lef
DRAWN      := memory_core cascode_bias keepalive_source switch_drivers
MACROS     := ambient_memory ambient_pair
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: gds lef layout-png macro-png

# ----------------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------------
gds: $(DRAWN:%=$(GDS_BUILD)/%.gds) $(MACROS:%=$(GDS_BUILD)/%.gds)

$(GDS_BUILD)/%.gds: layout/%.py layout/shapes.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) $< $@

# The macros place the leaves' GDS as cells.
$(MACROS:%=$(GDS_BUILD)/%.gds): layout/macro.py $(DRAWN:%=$(GDS_BUILD)/%.gds)

# ----------------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------------
# Magic leaves no error status behind, so the file itself is checked.
lef: $(MACROS:%=$(LEF_BUILD)/%.lef)

$(LEF_BUILD)/%.lef: $(GDS_BUILD)/%.gds layout/lef.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && CELL=$* GDS=$(CURDIR)/$< magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(CURDIR)/layout/lef.tcl < /dev/null > $*.log 2>&1
	grep -q "^MACRO $*" $@

# ----------------------------------------------------------------------------
# Pictures
# ----------------------------------------------------------------------------
layout-png: doc/memory_core_layout.png

macro-png: $(MACROS:%=doc/%_layout.png)

doc/memory_core_layout.png: layout/memory_core_png.py $(GDS_BUILD)/memory_core.gds
	$(PYTHON_EXE) $< $(GDS_BUILD)/memory_core.gds $@

doc/ambient_memory_layout.png: layout/memory_core_png.py $(GDS_BUILD)/ambient_memory.gds
	$(PYTHON_EXE) $< $(GDS_BUILD)/ambient_memory.gds $@ 1200 1000

doc/ambient_pair_layout.png: layout/memory_core_png.py $(GDS_BUILD)/ambient_pair.gds
	$(PYTHON_EXE) $< $(GDS_BUILD)/ambient_pair.gds $@ 1600 800
