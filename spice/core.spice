* ==============================================================================
* core.spice  Residue amplifier with its common-mode feedback
* ==============================================================================
.include amp.spice
.include cmfb.spice

.subckt core VDD VSS INP INN OUTP OUTN CMO CMI VBCM P1 P1B P2 P2B VCM IBN IBP
XAMP   VDD VSS INP INN OUTP OUTN CMI IBN IBP amp
XCMFB  VDD VSS OUTP OUTN CMO VCM VBCM P1 P1B P2 P2B cmfb
XWIRES VSS INP INN OUTP OUTN CMO CMI core_wires
.ends core

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
.subckt core_wires VSS INP INN OUTP OUTN CMO CMI
* inputs from the pins to the pair
CINP  INP  VSS 4f
CINN  INN  VSS 4f
* outputs from the second stage to the pins and the CMFB
COUTP OUTP VSS 8f
COUTN OUTN VSS 8f
CCMO  CMO  VSS 3f
CCMI  CMI  VSS 3f
.ends core_wires
