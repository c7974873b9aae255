# ============================================================================
# layout.mk  GDS and picture of the drawn blocks
# ============================================================================
PYTHON_EXE ?= /opt/eda/bin/python3
GDS_BUILD  := build/gds
DRAWN      := memory_core cascode_bias keepalive_source switch_drivers

.PHONY: gds layout-png

# ----------------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------------
gds: $(DRAWN:%=$(GDS_BUILD)/%.gds)

$(GDS_BUILD)/%.gds: layout/%.py layout/shapes.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) $< $@

# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------
layout-png: doc/memory_core_layout.png

doc/memory_core_layout.png: layout/memory_core_png.py $(GDS_BUILD)/memory_core.gds
	$(PYTHON_EXE) $< $(GDS_BUILD)/memory_core.gds $@
