# ============================================================================
# lef.tcl  Magic writes one macro's LEF from its GDS
# ============================================================================
set cell $env(CELL)
gds read $env(GDS)
load $cell
select top cell
lef write $cell.lef -pinonly
quit -noprompt
