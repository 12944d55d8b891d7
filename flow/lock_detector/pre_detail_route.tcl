# Fillers go in ahead of the detailed router so that its check sees them
filler_placement $::env(FILL_CELLS)
check_placement
