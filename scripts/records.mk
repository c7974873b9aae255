# ============================================================================
# records.mk  Support-capacitor comparison and crossing runs
# ============================================================================
RECORDS := build/records

.PHONY: cap-comparison crossings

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
# Four corners x nine runs, one at a time, each a separate signoff run so
# that its row verdict belongs to that run alone. Kept out of CI. The worst
# of each check goes to doc/records/crossings.rst, with failed runs as failed.
crossings: rtl gds
	rm -rf $(RECORDS)/crossings
	$(PYTHON) scripts/crossings.py --signoff $(SIGNOFF) --out $(RECORDS)/crossings --rst doc/records/crossings.rst
