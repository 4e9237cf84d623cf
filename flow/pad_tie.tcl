# ------------------------------------------------------------------------------
# pad_tie.tcl  one site of room on each side of the tie cell
# ------------------------------------------------------------------------------
# conb_1 beside some cells breaks the kit's npc.2 rule in the GDS, which the
# router does not check. Sourced before each legalisation (detailed placement,
# clock tree, global route's repair); the flow's own -global padding leaves it.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
