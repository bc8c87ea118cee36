# ----------------------------------------------------------------------------
# padding.tcl   placement padding around tie cells
# ----------------------------------------------------------------------------

# conb_1 beside some cells breaks the nitride poly cut spacing (npc.2)
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
