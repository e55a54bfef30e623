# The kit's conb_1 breaks npc.2 beside some cells, so keep one site clear on each side
# before every legalisation.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
