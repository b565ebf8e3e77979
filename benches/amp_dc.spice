* amp_dc: least incremental DC gain of the residue amplifier, with and without the cross-coupled pair
* ==============================================================================
* amp_dc.spice  Closed-loop DC gain of the residue amplifier
* ==============================================================================
.include loads/board.spice
.include loads/next_stage.spice
* amp_body and cmfb for the plain copy below (the core comes as a cell)
.include ../spice/amp.spice
.include ../spice/cmfb.spice

* ------------------------------------------------------------------------------
* Supplies, bias and references
* ------------------------------------------------------------------------------
VSUP  SUP   0 {vdd}
XSUP  SUP   VDD  board_supply
XSUP2 SUP   VDD2 board_supply
VCMS  VCMS  0 0.8
XVCM  VCMS  VCM  board_signal
IB    0     IBIAS  10u
XIB   IBIAS board_bias
IB2   0     IBIAS2 10u
XIB2  IBIAS2 board_bias

* hold phase, static
VP1   P1    0 0
VP1B  P1B   0 {vdd}
VP2   P2    0 {vdd}
VP2B  P2B   0 0

* ------------------------------------------------------------------------------
* Closed loop
* ------------------------------------------------------------------------------
* The input difference is VOS plus K times CTL, and CTL is the set point less
* the output. A first operating point with K = 1 finds the input offset, which
* VOS then cancels, and the sweep runs with K = 1e-3, so a 66 dB stage still
* reaches +-0.5 V at a set point of +-0.8 V. The set point ramps slowly down,
* up and down again (a quasi-static sweep in both directions), and the gain is
* taken against CTL, which is resolved far better than the difference of the
* two input nodes.
VSET  SET   0 PWL(0 0 0.1m -0.8 1.1m 0.8 2.1m -0.8)
VK    KK    0 1
VOS   OS    0 0
VOS2  OS2   0 0
ECTL  CTL   0 vol='V(SET) - (V(OUTP) - V(OUTN))'
EINP  INP   VCMI vol='0.5*(V(OS) + V(KK)*V(CTL))'
EINN  INN   VCMI vol='-0.5*(V(OS) + V(KK)*V(CTL))'
ECTL2 CTL2  0 vol='V(SET) - (V(OUTP2) - V(OUTN2))'
EINP2 INP2  VCMI2 vol='0.5*(V(OS2) + V(KK)*V(CTL2))'
EINN2 INN2  VCMI2 vol='-0.5*(V(OS2) + V(KK)*V(CTL2))'

* The CMFB's control node has no DC path. Its switched capacitors settle where
* the sense capacitors hold VCM - VBCM, and that equilibrium is applied here.
ECM   CMX   0 vol='V(VBCM) + 0.5*(V(OUTP) + V(OUTN)) - V(VCM)'
ECM2  CMX2  0 vol='V(VBCM2) + 0.5*(V(OUTP2) + V(OUTN2)) - V(VCM)'

* ------------------------------------------------------------------------------
* Amplifier with the pair
* ------------------------------------------------------------------------------
XBIAS VDD 0 IBIAS IBN IBP IB0 IB1 IB2 IB3 IB4 IB5 VCMI VBCM VBI bias
XCORE VDD 0 INP INN OUTP OUTN CMX CMX VBCM P1 P1B P2 P2B VCM IBN IBP core
XLOAD VDD 0 OUTP OUTN VCM P2 P2B next_stage

* ------------------------------------------------------------------------------
* Same devices as a plain telescopic stage
* ------------------------------------------------------------------------------
* Both NMOS cascode gates sit on the common mode of the two Vx nodes. The drawn
* cell has no separate cascode gate ports, so this copy, and gain_plain_min_db
* with it, always comes from the schematic, without wire loads.
XBIAS2 VDD2 0 IBIAS2 IBN2 IBP2 JB0 JB1 JB2 JB3 JB4 JB5 VCMI2 VBCM2 VBI2 bias
XBODY2 VDD2 0 INP2 INN2 OUTP2 OUTN2 CMX2 IBN2 IBP2 P1 P1B VXP2 VXN2 VG2 VG2 amp_body
EVG2   VG2  0 vol='0.5*(V(VXP2) + V(VXN2))'
XCMFB2 VDD2 0 OUTP2 OUTN2 CMX2 VCM VBCM2 P1 P1B P2 P2B cmfb
XLOAD2 VDD2 0 OUTP2 OUTN2 VCM P2 P2B next_stage

* start from the balanced point
.nodeset v(OUTP)=0.8 v(OUTN)=0.8 v(OUTP2)=0.8 v(OUTN2)=0.8 v(CTL)=0 v(CTL2)=0

.control
set num_threads=1
option reltol=1e-6 vntol=1e-10 abstol=1e-15
* input offsets at unity feedback
op
let offset  = v(ctl)
let offset2 = v(ctl2)
alter vos  dc = $&offset
alter vos2 dc = $&offset2
alter vk   dc = 1e-3

save v(outp) v(outn) v(ctl) v(outp2) v(outn2) v(ctl2)
tran 6.25u 2.1m 0.1m
linearize

* ------------------------------------------------------------------------------
* Set points 0.01 V apart: up on samples 0 to 160, down on 160 to 320
* ------------------------------------------------------------------------------
let vo  = v(outp) - v(outn)
let vi  = 1e-3*v(ctl)
let vo2 = v(outp2) - v(outn2)
let vi2 = 1e-3*v(ctl2)

* both curves, for the pipeline model and the datasheet
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata amp_dc_curve.txt vo vi vo2 vi2

* ------------------------------------------------------------------------------
* Least signed incremental gain over +-0.5 V
* ------------------------------------------------------------------------------
* A step with zero or negative gain, or a gap of over 10 mV between the two
* directions at one set point, marks a latching stage, which reads 0. The
* ramp's own lag accounts for about 1 mV of that gap.
let amin  = 1e30
let amin2 = 1e30
let bad   = 0
let bad2  = 0
let k = 1
while k < 321
  if abs(vo[k]) <= 0.5 and abs(vo[k-1]) <= 0.5
    let a = (vo[k] - vo[k-1])/(vi[k] - vi[k-1])
    if a <= 0
      let bad = 1
    end
    if a < amin
      let amin = a
    end
  end
  if abs(vo2[k]) <= 0.5 and abs(vo2[k-1]) <= 0.5
    let a = (vo2[k] - vo2[k-1])/(vi2[k] - vi2[k-1])
    if a <= 0
      let bad2 = 1
    end
    if a < amin2
      let amin2 = a
    end
  end
  if k < 161
    if abs(vo[k] - vo[320-k]) > 10e-3
      let bad = 1
    end
    if abs(vo2[k] - vo2[320-k]) > 10e-3
      let bad2 = 1
    end
  end
  let k = k + 1
end

* the output must have covered both ends of the range
if vecmax(vo) < 0.5 or vecmin(vo) > -0.5
  let bad = 1
end
if vecmax(vo2) < 0.5 or vecmin(vo2) > -0.5
  let bad2 = 1
end

if bad = 0
  let gain_min_db = 20*log10(amin)
else
  let gain_min_db = 0
end
if bad2 = 0
  let gain_plain_min_db = 20*log10(amin2)
else
  let gain_plain_min_db = 0
end
print gain_min_db
print gain_plain_min_db
.endc
.end
