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

$(GDS_BUILD)/memory_core.gds: layout/memory_core.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) $< $@
