* ==============================================================================
* mdac.spice  Flip-around 2.5-bit MDAC array and its switches
* ==============================================================================

.subckt mdac VDD VSS VINP VINN VREFP VREFN VCM VCMI SUMP SUMN OUTP OUTN P1 P1B P1E P1EB DEN DENB
+ SP0 SP1 SP2 SPB0 SPB1 SPB2 SZ0 SZ1 SZ2 SZB0 SZB1 SZB2 SN0 SN1 SN2 SNB0 SNB1 SNB2

* ------------------------------------------------------------------------------
* Unit capacitors
* ------------------------------------------------------------------------------
* 250 fF each (2 fF/um2 over 11.18 um a side with the kit's edge term), top
* plates on the summing nodes; unit 3 of each side is the flip unit
XCP0  SUMP BP0  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCP1  SUMP BP1  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCP2  SUMP BP2  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCP3  SUMP BP3  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCN0  SUMN BN0  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCN1  SUMN BN1  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCN2  SUMN BN2  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCN3  SUMN BN3  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* ------------------------------------------------------------------------------
* Sampling
* ------------------------------------------------------------------------------
* input gates: ss_cold Ron sweep peaks at 3.6 kohm at 0.95 V, 1.1 ns into
* 0.3 pF (2 ns allowed), 0.2 kohm or less below 0.85 V
XIP0  VINP BP0  P1   P1B  VDD VSS mdac_gate wn=80 wp=160
XIP1  VINP BP1  P1   P1B  VDD VSS mdac_gate wn=80 wp=160
XIP2  VINP BP2  P1   P1B  VDD VSS mdac_gate wn=80 wp=160
XIP3  VINP BP3  P1   P1B  VDD VSS mdac_gate wn=80 wp=160
XIN0  VINN BN0  P1   P1B  VDD VSS mdac_gate wn=80 wp=160
XIN1  VINN BN1  P1   P1B  VDD VSS mdac_gate wn=80 wp=160
XIN2  VINN BN2  P1   P1B  VDD VSS mdac_gate wn=80 wp=160
XIN3  VINN BN3  P1   P1B  VDD VSS mdac_gate wn=80 wp=160

* Summing-node gates pass VCMI, 1.03 V at ss_cold, where only the PMOS
* conducts: 4.0 kohm at 1.0 V, 4.8 ns into 1.2 pF (5 ns allowed). They are kept
* no larger, because their channel charge splits by the input gates'
* level-dependent resistance and shows as gain error.
XSP   SUMP VCMI P1E  P1EB VDD VSS mdac_gate wn=10 wp=80
XSN   SUMN VCMI P1E  P1EB VDD VSS mdac_gate wn=10 wp=80

* ------------------------------------------------------------------------------
* Hold
* ------------------------------------------------------------------------------
* flip gates, in the feedback loop: 4.8 kohm peak at 0.95 V, 1.4 ns into 0.3 pF
XFP   BP3  OUTP DEN  DENB VDD VSS mdac_gate wn=60 wp=120
XFN   BN3  OUTN DEN  DENB VDD VSS mdac_gate wn=60 wp=120

* Output reset until DEN, at VCM: 0.55 kohm at ss_cold. The amplifier pulls
* against it through P1 and early P2, with its inputs on VCMI or floating.
XRP   OUTP VCM  DENB DEN  VDD VSS mdac_gate wn=20 wp=10
XRN   OUTN VCM  DENB DEN  VDD VSS mdac_gate wn=20 wp=10

* DAC gates, each sized for its own level at ss_cold: VREFP (PMOS only,
* 2.9 kohm, 0.9 ns), VCM (NMOS, 0.68 kohm, 0.2 ns), VREFN (NMOS, 0.09 kohm)
XPP0  BP0  VREFP SP0 SPB0 VDD VSS mdac_gate wn=4  wp=40
XPZ0  BP0  VCM   SZ0 SZB0 VDD VSS mdac_gate wn=16 wp=8
XPN0  BP0  VREFN SN0 SNB0 VDD VSS mdac_gate wn=16 wp=4
XPP1  BP1  VREFP SP1 SPB1 VDD VSS mdac_gate wn=4  wp=40
XPZ1  BP1  VCM   SZ1 SZB1 VDD VSS mdac_gate wn=16 wp=8
XPN1  BP1  VREFN SN1 SNB1 VDD VSS mdac_gate wn=16 wp=4
XPP2  BP2  VREFP SP2 SPB2 VDD VSS mdac_gate wn=4  wp=40
XPZ2  BP2  VCM   SZ2 SZB2 VDD VSS mdac_gate wn=16 wp=8
XPN2  BP2  VREFN SN2 SNB2 VDD VSS mdac_gate wn=16 wp=4

* negative side takes the opposite reference for the same select
XNP0  BN0  VREFN SP0 SPB0 VDD VSS mdac_gate wn=16 wp=4
XNZ0  BN0  VCM   SZ0 SZB0 VDD VSS mdac_gate wn=16 wp=8
XNN0  BN0  VREFP SN0 SNB0 VDD VSS mdac_gate wn=4  wp=40
XNP1  BN1  VREFN SP1 SPB1 VDD VSS mdac_gate wn=16 wp=4
XNZ1  BN1  VCM   SZ1 SZB1 VDD VSS mdac_gate wn=16 wp=8
XNN1  BN1  VREFP SN1 SNB1 VDD VSS mdac_gate wn=4  wp=40
XNP2  BN2  VREFN SP2 SPB2 VDD VSS mdac_gate wn=16 wp=4
XNZ2  BN2  VCM   SZ2 SZB2 VDD VSS mdac_gate wn=16 wp=8
XNN2  BN2  VREFP SN2 SNB2 VDD VSS mdac_gate wn=4  wp=40

XW VSS BP0 BP1 BP2 BP3 BN0 BN1 BN2 BN3 SUMP SUMN OUTP OUTN VINP VINN VREFP VREFN VCM VCMI mdac_wires
.ends mdac

* ------------------------------------------------------------------------------
* Transmission gate
* ------------------------------------------------------------------------------
.subckt mdac_gate A B ON ONB VDD VSS wn=10 wp=20
XN    A    ON   B    VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP    A    ONB  B    VDD sky130_fd_pr__pfet_01v8     w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends mdac_gate

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
.subckt mdac_wires VSS BP0 BP1 BP2 BP3 BN0 BN1 BN2 BN3 SUMP SUMN OUTP OUTN VINP VINN VREFP VREFN VCM VCMI
* 2% of each unit's bottom plate (5 fF) and 3 fF of routing to its gates
CBP0  BP0  VSS 8f
CBP1  BP1  VSS 8f
CBP2  BP2  VSS 8f
CBP3  BP3  VSS 8f
CBN0  BN0  VSS 8f
CBN1  BN1  VSS 8f
CBN2  BN2  VSS 8f
CBN3  BN3  VSS 8f
* shielded top-plate routing to the amplifier
CSP   SUMP VSS 6f
CSN   SUMN VSS 6f
COP   OUTP VSS 10f
CON   OUTN VSS 10f
* buses along the array
CIP   VINP VSS 15f
CIN   VINN VSS 15f
CRP   VREFP VSS 15f
CRN   VREFN VSS 15f
CCM   VCM  VSS 15f
CCMI  VCMI VSS 5f
.ends mdac_wires
