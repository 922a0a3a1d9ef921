# Fill cells go in ahead of detailed routing, where the router sees them and
# leaves them clean.
filler_placement $::env(FILL_CELLS)
check_placement
