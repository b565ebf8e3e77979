* ==============================================================================
* expand_cells.spice  Two small cells for the include expansion tests
* ==============================================================================
.subckt inner A B
R1 A B 1k
.ends inner

.subckt CORE A B
+ C
R1 A B 2k
C1 A B 1p
.ends CORE
