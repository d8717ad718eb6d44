# Fillers are placed before detailed routing, so that the router sees them, and without
# decap cells, which were not clean in this kit.
filler_placement {sg13g2_fill_1 sg13g2_fill_2}
check_placement
