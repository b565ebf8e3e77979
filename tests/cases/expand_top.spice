Deck for the include expansion tests
.include expand_cells.spice
X1 in out inner
X2 out 0 0 core
.end
