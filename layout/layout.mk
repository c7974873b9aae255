# ============================================================================
# layout.mk  GDS and picture of the drawn memory core
# ============================================================================
PYTHON_EXE ?= /opt/eda/bin/python3
GDS_BUILD  := build/gds

.PHONY: gds layout-png

# ----------------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------------
gds: $(GDS_BUILD)/memory_core.gds

$(GDS_BUILD)/memory_core.gds: layout/memory_core.py layout/shapes.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) $< $@

# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------
layout-png: doc/memory_core_layout.png

doc/memory_core_layout.png: layout/memory_core_png.py $(GDS_BUILD)/memory_core.gds
	$(PYTHON_EXE) $< $(GDS_BUILD)/memory_core.gds $@
