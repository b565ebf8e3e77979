* ==============================================================================
* step_guard.spice  Time-step guard of the stage's strobe, latches and sampling
* ==============================================================================
* Included at the top level of a deck whose stage instance is XDUT.
* The first node of the strobe's buffer (TDJ), which turns as the strobe's RC
* ramp reaches its threshold, and each latch's split are copied onto 10 pF,
* whose charge the truncation error control follows like that of a large node.
* The steps then shrink ahead of the strobe's edge, and every regeneration is
* taken in steps of 10 to 25 ps at the default chgtol. Without the copies the
* few fF of these nodes let a 0.4 ns step span the strobe's edge and the whole
* decision, and a global chgtol of 1e-15 costs a fifth more iterations. P1E and
* P1L are copied too, so that the sampling switches of the comparators and the
* MDAC open in short steps. The stage deck's chgtol of 1e-13 sets a charge floor
* of 0.1 pC under the truncation error control, well below these copies' 18 pC
* at full swing. With these copies at 3e-13 a mismatch sample at ss_cold decided
* 52 mV past a threshold, and without the P1E and P1L copies at 1e-12 one at
* ff_hot did (design notes, section 1.2). The copies only read their nodes.
BSG0  SG0   0 V = v(xdut.xclk.tdj)
BLG0  LG0   0 V = v(xdut.xc0.lp) - v(xdut.xc0.ln)
BLG1  LG1   0 V = v(xdut.xc1.lp) - v(xdut.xc1.ln)
BLG2  LG2   0 V = v(xdut.xc2.lp) - v(xdut.xc2.ln)
BLG3  LG3   0 V = v(xdut.xc3.lp) - v(xdut.xc3.ln)
BLG4  LG4   0 V = v(xdut.xc4.lp) - v(xdut.xc4.ln)
BLG5  LG5   0 V = v(xdut.xc5.lp) - v(xdut.xc5.ln)
RSG0  SG0   SGC0 1
RLG0  LG0   LGC0 1
RLG1  LG1   LGC1 1
RLG2  LG2   LGC2 1
RLG3  LG3   LGC3 1
RLG4  LG4   LGC4 1
RLG5  LG5   LGC5 1
CSG0  SGC0  0 10p
CLG0  LGC0  0 10p
CLG1  LGC1  0 10p
CLG2  LGC2  0 10p
CLG3  LGC3  0 10p
CLG4  LGC4  0 10p
CLG5  LGC5  0 10p

* sampling edges
BPE0  PE0   0 V = v(xdut.p1e)
BPL0  PL0   0 V = v(xdut.p1l)
RPE0  PE0   PEC0 1
RPL0  PL0   PLC0 1
CPE0  PEC0  0 10p
CPL0  PLC0  0 10p
