# ============================================================================
# padding.tcl: a site of room on each side of the tie cells
# ============================================================================

set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
