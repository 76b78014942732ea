# conb_1 beside some cells breaks npc.2, so keep one site free on each side. The stages set a
# global padding after this hook, which leaves the master's own padding in place.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
