# Tie cell padding

# Keep a free site on each side of the tie cell before every legalisation: beside some
# cells it breaks the npc.2 rule of the kit's deck.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
