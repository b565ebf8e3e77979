* ==============================================================================
* clockgen.spice  Non-overlapping phases, strobe and DAC enable
* ==============================================================================

.subckt clockgen DVDD VSS CLK P1 P1B P1E P1EB P2 P2B STB STBB DEN DENB

* ------------------------------------------------------------------------------
* Clock input
* ------------------------------------------------------------------------------
XCK   CLK  VSS  VSS  DVDD DVDD CK   sky130_fd_sc_hd__clkbuf_2
XCKB  CK   VSS  VSS  DVDD DVDD CKB  sky130_fd_sc_hd__clkinv_2

* ------------------------------------------------------------------------------
* Sampling phase
* ------------------------------------------------------------------------------
* P1E rises with P1 and falls two delay blocks earlier (2.0 ns at ff_hot)
XE    CKB  P2D  VSS  VSS  DVDD DVDD E    sky130_fd_sc_hd__nor2_2
XEI   E    VSS  VSS  DVDD DVDD EB   sky130_fd_sc_hd__clkinv_2
XEO   EB   VSS  VSS  DVDD DVDD P1E  sky130_fd_sc_hd__clkinv_4
XEOB  E    VSS  VSS  DVDD DVDD P1EB sky130_fd_sc_hd__clkinv_4
XED1  P1E  ED1  VSS  DVDD clockgen_delay
XED2  ED1  ED   VSS  DVDD clockgen_delay

* P1 drives 8 input gates and the comparators' samplers, about 1.2 pF on P1
* and 2.3 pF on P1B. Its edges take 2 to 5 ns, which is harmless because P1E
* sets the sampling instant and nothing else switches in the gap.
XS    E    ED   VSS  VSS  DVDD DVDD SB   sky130_fd_sc_hd__nor2_2
XSI   SB   VSS  VSS  DVDD DVDD S    sky130_fd_sc_hd__inv_2
XSO   SB   VSS  VSS  DVDD DVDD P1   sky130_fd_sc_hd__inv_6
XSOB  S    VSS  VSS  DVDD DVDD P1B  sky130_fd_sc_hd__inv_8

* ------------------------------------------------------------------------------
* Hold phase
* ------------------------------------------------------------------------------
* Each phase waits three delay blocks after the other's buffered output
* falls, which keeps 2.4 ns without overlap at ff_hot.
XH    CK   P1D  VSS  VSS  DVDD DVDD H    sky130_fd_sc_hd__nor2_2
XHI   H    VSS  VSS  DVDD DVDD HB   sky130_fd_sc_hd__clkinv_2
XHO   HB   VSS  VSS  DVDD DVDD P2   sky130_fd_sc_hd__inv_4
XHOB  H    VSS  VSS  DVDD DVDD P2B  sky130_fd_sc_hd__inv_4

XPD1  P1   PD1  VSS  DVDD clockgen_delay
XPD2  PD1  PD2  VSS  DVDD clockgen_delay
XPD3  PD2  P1D  VSS  DVDD clockgen_delay

* ------------------------------------------------------------------------------
* Strobe and DAC enable
* ------------------------------------------------------------------------------
* One line from P2 gives the return to P1 (3 blocks), the strobe (9 blocks,
* about 7 ns at tt, for the preamplifiers to settle) and the DAC enable (4
* more, about 3.2 ns at tt, for the latch decision). DEN comes 19.4 ns after
* P2 at ss_cold. Both gates drop with P2, so STB and DEN fall before P1 rises.
XQD1  P2   QD1  VSS  DVDD clockgen_delay
XQD2  QD1  QD2  VSS  DVDD clockgen_delay
XQD3  QD2  P2D  VSS  DVDD clockgen_delay
XTD4  P2D  TD4  VSS  DVDD clockgen_delay
XTD5  TD4  TD5  VSS  DVDD clockgen_delay
XTD6  TD5  TD6  VSS  DVDD clockgen_delay
XTD7  TD6  TD7  VSS  DVDD clockgen_delay
XTD8  TD7  TD8  VSS  DVDD clockgen_delay
XTD9  TD8  TD   VSS  DVDD clockgen_delay
XND1  TD   ND1  VSS  DVDD clockgen_delay
XND2  ND1  ND2  VSS  DVDD clockgen_delay
XND3  ND2  ND3  VSS  DVDD clockgen_delay
XND4  ND3  ND   VSS  DVDD clockgen_delay

XT    P2   TD   VSS  VSS  DVDD DVDD TB   sky130_fd_sc_hd__nand2_2
XTI   TB   VSS  VSS  DVDD DVDD T    sky130_fd_sc_hd__clkinv_2
XTO   TB   VSS  VSS  DVDD DVDD STB  sky130_fd_sc_hd__inv_2
XTOB  T    VSS  VSS  DVDD DVDD STBB sky130_fd_sc_hd__inv_2

* DEN drives the flip and reset gates and the encoder, about 0.3 pF, DENB 0.45 pF
XN    P2   ND   VSS  VSS  DVDD DVDD NB   sky130_fd_sc_hd__nand2_2
XNI   NB   VSS  VSS  DVDD DVDD N    sky130_fd_sc_hd__clkinv_2
XNO   NB   VSS  VSS  DVDD DVDD DEN  sky130_fd_sc_hd__inv_4
XNOB  N    VSS  VSS  DVDD DVDD DENB sky130_fd_sc_hd__inv_4

XW VSS CK CKB E EB S SB H HB T TB N NB ED P1D P2D TD ND clockgen_wires
.ends clockgen

* ------------------------------------------------------------------------------
* Delay block
* ------------------------------------------------------------------------------
* Two clkdlybuf4s50 cells, 0.8 ns at tt. dlygate4sd3 is not used because its
* 0.42/0.5 um hvt PMOS stops ngspice at ss (negative Dsub and Pclm).
.subckt clockgen_delay A X VSS DVDD
X1    A    VSS  VSS  DVDD DVDD M    sky130_fd_sc_hd__clkdlybuf4s50_1
X2    M    VSS  VSS  DVDD DVDD X    sky130_fd_sc_hd__clkdlybuf4s50_1
.ends clockgen_delay

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
.subckt clockgen_wires VSS CK CKB E EB S SB H HB T TB N NB ED P1D P2D TD ND
CCK   CK   VSS 3f
CCKB  CKB  VSS 2f
CE    E    VSS 3f
CEB   EB   VSS 2f
CS    S    VSS 3f
CSB   SB   VSS 3f
CH    H    VSS 2f
CHB   HB   VSS 2f
CT    T    VSS 2f
CTB   TB   VSS 2f
CN    N    VSS 2f
CNB   NB   VSS 2f
CED   ED   VSS 2f
CP1D  P1D  VSS 2f
CP2D  P2D  VSS 2f
CTD   TD   VSS 2f
CND   ND   VSS 2f
.ends clockgen_wires
