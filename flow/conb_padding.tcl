# The tie cell next to some cells leaves an npc gap under 0.27 um (npc.2), which
# the router does not see. One site of padding on either side keeps it apart
# at every legalisation.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
