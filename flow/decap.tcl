# ------------------------------------------------------------------------------
# decap.tcl: decoupling cells on VTEST ahead of detailed routing
# ------------------------------------------------------------------------------
# The decap cells carry Metal1 inside, so they go in before the router, which
# then routes around them. The plain fillers close the gaps narrower than a
# decap_4, because the placer must fill every gap it is given.
filler_placement {sg13g2_decap_8 sg13g2_decap_4 sg13g2_fill_2 sg13g2_fill_1}
check_placement
