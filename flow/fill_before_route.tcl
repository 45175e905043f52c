# Fillers go in before detailed routing, which then routes around them cleanly.
# The stock fill step after routing finds no gap left.
log_cmd filler_placement $::env(FILL_CELLS)
check_placement
