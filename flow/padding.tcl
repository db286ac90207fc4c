# ============================================================================
# padding.tcl                  placement padding around the tie cell
# ============================================================================
# A conb_1 abutting some cells breaks the rule npc.2 of the kit's DRC
# deck, so it keeps one site clear on each side. Every step that legalises
# sources this before it does.

set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
