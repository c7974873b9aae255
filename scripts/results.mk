# ============================================================================
# results.mk  Results tables from a clean clone's signoff run
# ============================================================================
.PHONY: results

# ----------------------------------------------------------------------------
# Results tables
# ----------------------------------------------------------------------------
# RUN is the root of a clone in which make signoff has run. The README's
# section between its markers, doc/results.rst and the overload table in
# doc/results_overload.rst are rewritten from it.
results:
	@test -n "$(RUN)" || { echo "usage: make results RUN=<root of a clone that ran make signoff>" >&2; exit 1; }
	$(PYTHON) scripts/results.py --run $(RUN) --readme README.md --rst doc/results.rst --overload doc/results_overload.rst
