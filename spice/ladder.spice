* ==============================================================================
* ladder.spice  Reference ladder for the comparator thresholds
* ==============================================================================

.subckt ladder VREFP VREFN VSS R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16

* string of 2.1 kohm units, 34 kohm and 15 uA at tt, 0.6% unit mismatch
XU1  R1    VREFN VSS sky130_fd_pr__res_high_po_1p41 l=8
XU2  R2    R1    VSS sky130_fd_pr__res_high_po_1p41 l=8
XU3  R3    R2    VSS sky130_fd_pr__res_high_po_1p41 l=8
XU4  R4    R3    VSS sky130_fd_pr__res_high_po_1p41 l=8
XU5  R5    R4    VSS sky130_fd_pr__res_high_po_1p41 l=8
XU6  R6    R5    VSS sky130_fd_pr__res_high_po_1p41 l=8
XU7  R7    R6    VSS sky130_fd_pr__res_high_po_1p41 l=8
XU8  R8    R7    VSS sky130_fd_pr__res_high_po_1p41 l=8
XU9  R9    R8    VSS sky130_fd_pr__res_high_po_1p41 l=8
XU10 R10   R9    VSS sky130_fd_pr__res_high_po_1p41 l=8
XU11 R11   R10   VSS sky130_fd_pr__res_high_po_1p41 l=8
XU12 R12   R11   VSS sky130_fd_pr__res_high_po_1p41 l=8
XU13 R13   R12   VSS sky130_fd_pr__res_high_po_1p41 l=8
XU14 R14   R13   VSS sky130_fd_pr__res_high_po_1p41 l=8
XU15 R15   R14   VSS sky130_fd_pr__res_high_po_1p41 l=8
XU16 VREFP R15   VSS sky130_fd_pr__res_high_po_1p41 l=8

* End taps are sense legs off the string ends. They carry no current, so R0
* and R16 sit at the pin voltages.
XS0   VREFN R0    VSS sky130_fd_pr__res_high_po_1p41 l=2
XS16  VREFP R16   VSS sky130_fd_pr__res_high_po_1p41 l=2

XW VREFP VREFN VSS R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 ladder_wires
.ends ladder

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* The six used taps run to two comparators each.
.subckt ladder_wires VREFP VREFN VSS R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16
CVREFP VREFP VSS 20f
CVREFN VREFN VSS 20f
CR0  R0   VSS 2f
CR1  R1   VSS 2f
CR2  R2   VSS 2f
CR3  R3   VSS 10f
CR4  R4   VSS 2f
CR5  R5   VSS 10f
CR6  R6   VSS 2f
CR7  R7   VSS 10f
CR8  R8   VSS 2f
CR9  R9   VSS 10f
CR10 R10  VSS 2f
CR11 R11  VSS 10f
CR12 R12  VSS 2f
CR13 R13  VSS 10f
CR14 R14  VSS 2f
CR15 R15  VSS 2f
CR16 R16  VSS 2f
.ends ladder_wires
