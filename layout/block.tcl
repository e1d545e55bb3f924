# ============================================================================
# block.tcl: draws one block of the core on its own
# ============================================================================

# Run from the folder that is to hold the GDS, with WIGMAT_BLOCK set to the
# cell name (for example wigmat_limiter).
set here [file dirname [info script]]
source $here/common.tcl
set cell $::env(WIGMAT_BLOCK)
source $here/$cell.tcl
load $cell
draw_$cell
gds write $cell.gds
quit -noprompt
