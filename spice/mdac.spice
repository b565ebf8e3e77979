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
* Input gates are NMOS alone, their gates lifted to the input plus the boot
* capacitor's charge by one booster a side, so Ron barely moves with level.
* 4/0.15 lvt: 0.20 to 0.21 kohm at ss_cold over 0.55 to 1.05 V, 0.06 ns into
* 0.3 pF. Wider gates only add charge and load on the booster.
XIP0  VINP GATEP   BP0  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIP1  VINP GATEP   BP1  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIP2  VINP GATEP   BP2  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIP3  VINP GATEP   BP3  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIN0  VINN GATEN   BN0  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIN1  VINN GATEN   BN1  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIN2  VINN GATEN   BN2  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIN3  VINN GATEN   BN3  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

XBP   VDD VSS VINP GATEP P1 P1B mdac_boost
XBN   VDD VSS VINN GATEN P1 P1B mdac_boost

* Summing-node gates pass VCMI, 0.90 to 1.07 V over the corners and 0.98 V
* at ss_cold with low resistors, where a plain PMOS and the NMOS both sit near
* threshold and the top plates would track a moving input through several
* kohm that change with its slope. The lvt PMOS keeps 0.5 to 1.2 kohm from
* 0.85 to 1.1 V at ss_cold, 1.4 ns into 1.2 pF. A wider one adds channel charge
* that splits by the input's level: 40 um raised the staircase's error at tt
* from 0.85 to 1.08 mV.
XSP   SUMP VCMI P1E  P1EB VDD VSS mdac_sum_gate
XSN   SUMN VCMI P1E  P1EB VDD VSS mdac_sum_gate

* ------------------------------------------------------------------------------
* Hold
* ------------------------------------------------------------------------------
* Flip gates, in the feedback loop. At 60/120 um they peaked at 4.8 kohm near
* 0.95 V at ss_cold, a 160 MHz pole with the feedback capacitor that cost 10
* degrees of margin at +-0.4 V residue; 130/260 um takes it to about 340 MHz.
XFP   BP3  OUTP DEN  DENB VDD VSS mdac_gate wn=130 wp=260
XFN   BN3  OUTN DEN  DENB VDD VSS mdac_gate wn=130 wp=260

* Output reset until DEN, at VCM: 0.55 kohm at ss_cold. The amplifier pulls
* against it through P1 and early P2, with its inputs on VCMI or floating.
XRP   OUTP VCM  DENB DEN  VDD VSS mdac_gate wn=20 wp=10
XRN   OUTN VCM  DENB DEN  VDD VSS mdac_gate wn=20 wp=10

* DAC gates, each sized for its own level at ss_cold: VREFP through a PMOS
* alone (2.9 kohm, 0.9 ns), VCM through a gate (NMOS 0.68 kohm, 0.2 ns),
* VREFN through an NMOS alone (0.09 kohm). The other halves would pass
* nothing at ss_cold and only cost the simulator.
XPP0  BP0  SPB0  VREFP VDD sky130_fd_pr__pfet_01v8     w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPZ0  BP0  VCM   SZ0 SZB0 VDD VSS mdac_gate wn=16 wp=8
XPN0  BP0  SN0   VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPP1  BP1  SPB1  VREFP VDD sky130_fd_pr__pfet_01v8     w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPZ1  BP1  VCM   SZ1 SZB1 VDD VSS mdac_gate wn=16 wp=8
XPN1  BP1  SN1   VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPP2  BP2  SPB2  VREFP VDD sky130_fd_pr__pfet_01v8     w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPZ2  BP2  VCM   SZ2 SZB2 VDD VSS mdac_gate wn=16 wp=8
XPN2  BP2  SN2   VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* negative side takes the opposite reference for the same select
XNP0  BN0  SP0   VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNZ0  BN0  VCM   SZ0 SZB0 VDD VSS mdac_gate wn=16 wp=8
XNN0  BN0  SNB0  VREFP VDD sky130_fd_pr__pfet_01v8     w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNP1  BN1  SP1   VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNZ1  BN1  VCM   SZ1 SZB1 VDD VSS mdac_gate wn=16 wp=8
XNN1  BN1  SNB1  VREFP VDD sky130_fd_pr__pfet_01v8     w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNP2  BN2  SP2   VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNZ2  BN2  VCM   SZ2 SZB2 VDD VSS mdac_gate wn=16 wp=8
XNN2  BN2  SNB2  VREFP VDD sky130_fd_pr__pfet_01v8     w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

XW VSS BP0 BP1 BP2 BP3 BN0 BN1 BN2 BN3 SUMP SUMN OUTP OUTN VINP VINN VREFP VREFN VCM VCMI mdac_wires
.ends mdac

* ------------------------------------------------------------------------------
* Input booster
* ------------------------------------------------------------------------------
* Off (P1 low): CB on VSS, CT on VDD, G on VSS. On (P1 high): X falls to CB,
* MS joins CT to G, and the gate MI lifts CB to the input, so G sits at the
* input plus the boot charge. The PMOS on CT share its floating n-well.
*
* Both edges are ordered by PD, ONB delayed about 4 ns at ss_cold by an RC.
* When P1 rises, MC holds CB on VSS until G has taken its share of CT, or CB
* would be pushed below VSS. When P1 falls, X is lifted at once, which parks
* G, then MC drops CB and CT before MD lets G down, or CT would stand at the
* input plus VDD over a grounded G. MC's fight with MI starts after P1 has
* fallen, so the input moves only after every sampler is open. G is below
* 0.1 V 11.5 ns after P1 falls at ss_cold, 13 ns ahead of DEN.
.subckt mdac_boost VDD VSS IN G P1 P1B
* 0.8 pF against about 0.06 pF on G and CT, so G keeps 0.93 of VDD
XCB   CT   CB   sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* MI only lifts CB and the boot charge above it, so its level-dependent Ron
* delays G a little and never sets the sample
XMIN  IN   ON   CB   VSS sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMIP  IN   ONB  CB   VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58

* MS carries G's share, and the lvt ML pulls X down ahead of MI's turn-on.
* MU at 1 um holds X on VDD against the kick of ON's edge.
XMS   G    X    CT   CT  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XML   X    ON   CB   VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMU   X    ON   VDD  VDD sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

* 13 fF on X, or P1's rising edge kicks X 40 mV above VDD before ML takes it
XCX   X    VSS  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* MC eight times MD, so CB falls well ahead of G. ME lets G go the moment
* P1 rises, or MD would drain the boot charge while PD is still high. MK
* keeps MD's drain below VDD. MK, MD and ME are twice the least size, so G
* stays on VSS when the DAC units' plates step under the input gates.
XMC   CB   PD   VSS  VSS sky130_fd_pr__nfet_01v8     w=16   l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMK   G    VDD  K    VSS sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMD   K    PD   J    VSS sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XME   J    ONB  VSS  VSS sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58

* recharges CT over P2
XMT   VDD  G    CT   CT  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58

* about 60 kohm into 0.05 pF and the gates of MC and MD
XRD   ONB  PD   VSS  sky130_fd_pr__res_high_po_0p35 l=60
XCD   PD   VSS  sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* The kit inverters that drive P1 and P1B kick their outputs about 40 mV past
* the rails at each edge. 20 kohm into 0.13 pF smooths both lines, so no gate
* here sees more than the supply.
XRON  P1   ON   VSS  sky130_fd_pr__res_high_po_0p35 l=20
XCON  ON   VSS  sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XROB  P1B  ONB  VSS  sky130_fd_pr__res_high_po_0p35 l=20
XCOB  ONB  VSS  sky130_fd_pr__cap_mim_m3_1 w=8 l=8

XW VSS CT CB G X ON ONB mdac_boost_wires
.ends mdac_boost

.subckt mdac_boost_wires VSS CT CB G X ON ONB
* 2% of the boot capacitor on CB, G's route to four gates
CCT   CT   VSS 3f
CCB   CB   VSS 16f
CG    G    VSS 15f
CX    X    VSS 1f
CON   ON   VSS 2f
CONB  ONB  VSS 2f
.ends mdac_boost_wires

* ------------------------------------------------------------------------------
* Transmission gate
* ------------------------------------------------------------------------------
.subckt mdac_gate A B ON ONB VDD VSS wn=10 wp=20
XN    A    ON   B    VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP    A    ONB  B    VDD sky130_fd_pr__pfet_01v8     w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends mdac_gate

* Summing-node gate. pfet_01v8_lvt has no model under L = 0.35 um.
.subckt mdac_sum_gate A B ON ONB VDD VSS
XN    A    ON   B    VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58
XP    A    ONB  B    VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends mdac_sum_gate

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
