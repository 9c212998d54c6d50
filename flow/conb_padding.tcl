# sky130_fd_sc_hd__conb_1 beside some cells breaks the kit's npc.2 rule
# ('signoff help closing'), so each stage that legalises keeps a site free on
# either side of it. config.mk sources this before detailed placement, the
# clock tree (and flow/post_cts.tcl after it) and global routing.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
