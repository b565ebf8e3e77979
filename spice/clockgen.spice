* ==============================================================================
* clockgen.spice  Non-overlapping phases, strobe and DAC enable
* ==============================================================================

.subckt clockgen DVDD VSS CLK P1 P1B P1E P1EB P1L P1LB P2 P2B STB DEN DENB

* ------------------------------------------------------------------------------
* Clock input
* ------------------------------------------------------------------------------
XCKA  CLK  CKA  DVDD VSS clock_inv wn=0.42 wp=1
XCK   CKA  CK   DVDD VSS clock_inv wn=0.84 wp=2
XCKB  CK   CKB  DVDD VSS clock_inv wn=0.84 wp=3

* ------------------------------------------------------------------------------
* Sampling phase
* ------------------------------------------------------------------------------
* P1E rises with P1 and falls one delay earlier
XE    CKB  P2D  E    DVDD VSS clock_nor2 wn=1.3 wp=2
XEI   E    EB   DVDD VSS clock_inv wn=0.84 wp=3
XEO   EB   P1E  DVDD VSS clock_inv wn=1.68 wp=6
XEOB  E    P1EB DVDD VSS clock_inv wn=1.68 wp=6

* Every fixed delay is one RC edge, a poly resistor into a MIM capacitor
* between two gates, because a chain of gates costs the simulator thousands of
* steps per conversion. The timed edge must charge the capacitor, because a
* gate's threshold sits low at ss_cold and a falling ramp then takes up to
* twice as long. Where that edge falls at the input, one inverter drives the
* resistor and one reads it; elsewhere a pair of inverters on each side.
* 17 kohm and 0.10 pF, P1E leads P1 by 2.3 ns (3.4 ns at ss_cold, 1.9 ns at ff_hot)
XEDD  P1E  EDA  DVDD VSS clock_inv wn=1.3  wp=2
XEDR  EDA  EDR  VSS  sky130_fd_pr__res_high_po_0p35 l=16
XEDC  EDR  VSS  sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XEDB  EDR  ED   DVDD VSS clock_inv wn=0.65 wp=1

* P1 drives 8 input gates and the comparators' samplers, about 1.2 pF on P1
* and 2.3 pF on P1B. Its edges take 2 to 5 ns, which is harmless because P1E
* sets the sampling instant and nothing else switches in the gap.
XS    E    ED   SB   DVDD VSS clock_nor2 wn=1.3 wp=2
XSI   SB   S    DVDD VSS clock_inv wn=1.3  wp=2
XSO   SB   P1   DVDD VSS clock_inv wn=3.9  wp=6
XSOB  S    P1B  DVDD VSS clock_inv wn=5.2  wp=8

* P1L trails P1 by two gate delays for the comparators' input switches
XLI   P1   P1LB DVDD VSS clock_inv wn=1.3  wp=2
XLO   P1LB P1L  DVDD VSS clock_inv wn=1.3  wp=2

* ------------------------------------------------------------------------------
* Hold phase
* ------------------------------------------------------------------------------
XH    CK   P1D  H    DVDD VSS clock_nor2 wn=1.3 wp=2
XHI   H    HB   DVDD VSS clock_inv wn=0.84 wp=3
XHO   HB   P2   DVDD VSS clock_inv wn=2.6  wp=4
XHOB  H    P2B  DVDD VSS clock_inv wn=2.6  wp=4

* 31 kohm and 0.10 pF, 3.1 ns from P1 falling to P2 rising (4.8 ns at ss_cold,
* 2.4 ns at ff_hot)
XPDD  P1   PDA  DVDD VSS clock_inv wn=1.3  wp=2
XPDR  PDA  PDR  VSS  sky130_fd_pr__res_high_po_0p35 l=30
XPDC  PDR  VSS  sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XPDB  PDR  P1D  DVDD VSS clock_inv wn=0.65 wp=1

* ------------------------------------------------------------------------------
* Strobe and DAC enable
* ------------------------------------------------------------------------------
* 31 kohm and 0.10 pF, 3.7 ns from P2 falling to P1 rising (5.9 ns at ss_cold,
* 3.0 ns at ff_hot)
XQDD  P2   QDA  DVDD VSS clock_inv wn=1.3  wp=2
XQDR  QDA  QDR  VSS  sky130_fd_pr__res_high_po_0p35 l=30
XQDC  QDR  VSS  sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XQDB  QDR  P2D  DVDD VSS clock_inv wn=0.65 wp=1

* The strobe follows a quiet RC ramp, so a transient reaches it with long
* steps. With the default chgtol of 1e-14 a 0.4 ns step can span the whole
* latch decision and return a wrong bit, so transients must set chgtol=1e-15.
* 41 kohm and 0.17 pF, STB 8.5 ns after P2 for the preamplifiers (13.4 ns at
* ss_cold, 6.7 ns at ff_hot)
XTDA  P2D  TDI  DVDD VSS clock_inv wn=0.65 wp=1
XTDD  TDI  TDA  DVDD VSS clock_inv wn=2.6  wp=4
XTDR  TDA  TDR  VSS  sky130_fd_pr__res_high_po_0p35 l=40
XTDC  TDR  VSS  sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XTDC  TDR  TDJ  DVDD VSS clock_inv wn=0.52 wp=0.79
XTDB  TDJ  TD   DVDD VSS clock_inv wn=0.52 wp=0.79

* 31 kohm and 0.17 pF, DEN 3.7 ns after STB for the latch (5.5 ns at ss_cold,
* 3.0 ns at ff_hot)
XNDA  TD   NDI  DVDD VSS clock_inv wn=0.65 wp=1
XNDD  NDI  NDA  DVDD VSS clock_inv wn=2.6  wp=4
XNDR  NDA  NDR  VSS  sky130_fd_pr__res_high_po_0p35 l=30
XNDC  NDR  VSS  sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XNDC  NDR  NDJ  DVDD VSS clock_inv wn=0.52 wp=0.79
XNDB  NDJ  ND   DVDD VSS clock_inv wn=0.52 wp=0.79

* Both gates drop with P2, so STB and DEN fall before P1 rises
XT    P2   TD   TB   DVDD VSS clock_nand2 wn=1.3 wp=2
XTO   TB   STB  DVDD VSS clock_inv wn=1.3  wp=2

* DEN drives the flip and reset gates and the encoder, about 0.3 pF, DENB 0.45 pF
XN    P2   ND   NB   DVDD VSS clock_nand2 wn=1.3 wp=2
XNI   NB   N    DVDD VSS clock_inv wn=0.84 wp=3
XNO   NB   DEN  DVDD VSS clock_inv wn=2.6  wp=4
XNOB  N    DENB DVDD VSS clock_inv wn=2.6  wp=4

XW VSS CK CKB E EB S SB H HB TB N NB ED P1D P2D TD ND
+ EDA EDR PDA PDR QDA QDR TDA TDR NDA NDR clockgen_wires
.ends clockgen

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------
* Each gate has one device for each of a kit cell's finger groups, at their
* summed width and with its junctions, because the simulator evaluates every
* finger of a kit cell as a device of its own. Widths are those of the kit cells
* that the generator was first built from (inv_1 0.65/1, inv_2, clkinv_2,
* clkinv_4, inv_4, inv_6, inv_8, nor2_2, nand2_2 and the stages of buf_1 and
* buf_4), hvt PMOS as in the kit.
.subckt clock_inv A Y DVDD VSS wn=0.65 wp=1
XN  Y  A  VSS  VSS  sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP  Y  A  DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clock_inv

.subckt clock_nor2 A B Y DVDD VSS wn=1.3 wp=2
XNA Y  A  VSS  VSS  sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB Y  B  VSS  VSS  sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA M  A  DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y  B  M    DVDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clock_nor2

.subckt clock_nand2 A B Y DVDD VSS wn=1.3 wp=2
XNA Y  A  M    VSS  sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB M  B  VSS  VSS  sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XPA Y  A  DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y  B  DVDD DVDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clock_nand2

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* The delay capacitors' bottom plates sit on VSS, so their substrate
* parasitic adds no load.
.subckt clockgen_wires VSS CK CKB E EB S SB H HB TB N NB ED P1D P2D TD ND
+ EDA EDR PDA PDR QDA QDR TDA TDR NDA NDR
CCK   CK   VSS 3f
CCKB  CKB  VSS 2f
CE    E    VSS 3f
CEB   EB   VSS 2f
CS    S    VSS 3f
CSB   SB   VSS 3f
CH    H    VSS 2f
CHB   HB   VSS 2f
CTB   TB   VSS 2f
CN    N    VSS 2f
CNB   NB   VSS 2f
CED   ED   VSS 2f
CP1D  P1D  VSS 2f
CP2D  P2D  VSS 2f
CTD   TD   VSS 2f
CND   ND   VSS 2f
CEDA  EDA  VSS 1f
CEDR  EDR  VSS 2f
CPDA  PDA  VSS 1f
CPDR  PDR  VSS 2f
CQDA  QDA  VSS 1f
CQDR  QDR  VSS 2f
CTDA  TDA  VSS 1f
CTDR  TDR  VSS 2f
CNDA  NDA  VSS 1f
CNDR  NDR  VSS 2f
.ends clockgen_wires
