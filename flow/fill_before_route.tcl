# Fillers ahead of detailed routing

# Place the fillers here rather than in the stock step after routing, because fillers
# placed before detailed routing leave the route free of violations on this kit.
filler_placement $::env(FILL_CELLS)
check_placement
