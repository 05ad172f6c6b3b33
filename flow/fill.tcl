# Row filler

# Fill the rows before detailed routing, without decap cells
filler_placement $::env(FILL_CELLS)
check_placement
