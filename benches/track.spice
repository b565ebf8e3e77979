track: input track delay against level and sub-ADC sampling skew
* ==============================================================================
* track.spice  Input track delay and sub-ADC sampling skew
* ==============================================================================
.include $ROOT/benches/loads/board.spice
.include $ROOT/benches/loads/next_stage.spice
.csparam vdd_control = {vdd}

* The comparator's decision is not read, so the default chgtol serves. The
* gate stress is a few mV against the supply, which at reltol 2e-3 came out
* up to 9 mV too high at ss_cold against 1e-4, and within 1 mV at 5e-4.
.options reltol=5e-4 klu

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
VSUPA SUPA  0 {vdd}
XSUPA SUPA  VDD   board_supply
VSUPD SUPD  0 {vdd}
XSUPD SUPD  DVDD  board_supply
VRP   RPS   0 1.05
XRP   RPS   VREFP board_signal
VRN   RNS   0 0.55
XRN   RNS   VREFN board_signal
VCMS  CMS   0 0.8
XCM   CMS   VCM   board_signal
IREF  0     IBIAS 10u
XREF  IBIAS board_bias

XB VDD 0 IBIAS IBN IBP IB0 IB1 IB2 IB3 IB4 IB5 VCMI VBCM VBI bias

* ------------------------------------------------------------------------------
* Clock and phases
* ------------------------------------------------------------------------------
* CLK falls at 110.25 ns + k 200 ns, the instant t0 of conversion k
VCK   CKS   0 pulse(0 {vdd} 10n 0.5n 0.5n 99.5n 200n)
XCK   CKS   CLK   board_signal

XG DVDD 0 CLK P1 P1B P1E P1EB P1L P1LB P2 P2B STB DEN DENB clockgen

* Phase wiring of the stage, and five more comparators' switch gates and
* latch tails (about 18 fF on P1E, 36 fF on P1EB, 14 fF on P1L, 28 fF on
* P1LB, 7 fF on P2, 14 fF on P2B and STB each, from their gate areas)
CP1   P1    0 40f
CP1B  P1B   0 60f
CP1E  P1E   0 100f
CP1EB P1EB  0 190f
CP1L  P1L   0 75f
CP1LB P1LB  0 145f
CP2   P2    0 65f
CP2B  P2B   0 100f
CSTB  STB   0 95f
CDEN  DEN   0 20f
CDENB DENB  0 20f

* ------------------------------------------------------------------------------
* Input and code
* ------------------------------------------------------------------------------
* Conversions 0 to 5 hold Vin at +20 mV, except conversion 4 at -20 mV. The
* first four let VCMI and the CMFB reach their periodic steady state (VCMI
* rises some 40 mV from its operating point over them), and conversions 4 and
* 5 calibrate the reads. Then each level L from 0.55 to 1.05 V takes two
* conversions with VINN held at 1.6 V - L, so the input common mode stays on VCM as in the stage: one with
* VINP held at L, and one with VINP rising through L at t0 at 2 mV/ns. The
* ramp starts 25 ns ahead of t0, seven of the comparator input's time
* constants at ss_cold, and stops 10 ns after it. Each level is set in p2
* while every input gate is open.
VIPS  IPS   0 pwl
+ 0n 0.810 750n 0.810 751n 0.790 950n 0.790 951n 0.810 1150n 0.810 1151n 0.550
+ 1350n 0.550 1351n 0.500 1485.25n 0.500 1520.25n 0.570 1550n 0.570 1551n 0.675
+ 1750n 0.675 1751n 0.625 1885.25n 0.625 1920.25n 0.695 1950n 0.695 1951n 0.800
+ 2150n 0.800 2151n 0.750 2285.25n 0.750 2320.25n 0.820 2350n 0.820 2351n 0.925
+ 2550n 0.925 2551n 0.875 2685.25n 0.875 2720.25n 0.945 2750n 0.945 2751n 1.050
+ 2950n 1.050 2951n 1.000 3085.25n 1.000 3120.25n 1.070 3150n 1.070
VINS  INS   0 pwl
+ 0n 0.790 750n 0.790 751n 0.810 950n 0.810 951n 0.790 1150n 0.790 1151n 1.050
+ 1550n 1.050 1551n 0.925 1950n 0.925 1951n 0.800 2350n 0.800 2351n 0.675
+ 2750n 0.675 2751n 0.550 3150n 0.550
VCRP  CRPS  0 pwl
+ 0n 0.800 1150n 0.800 1151n 0.550 1550n 0.550 1551n 0.675 1950n 0.675
+ 1951n 0.800 2350n 0.800 2351n 0.925 2750n 0.925 2751n 1.050 3150n 1.050
VCRN  CRNS  0 pwl
+ 0n 0.800 1150n 0.800 1151n 1.050 1550n 1.050 1551n 0.925 1950n 0.925
+ 1951n 0.800 2350n 0.800 2351n 0.675 2750n 0.675 2751n 0.550 3150n 0.550
XIP   IPS   VINP  board_signal
XIN   INS   VINN  board_signal

* The comparator's references follow the held input, so its preamplifier
* sees only what the ramp adds.
XCRP  CRPS  CREFP board_signal
XCRN  CRNS  CREFN board_signal

* The thermometer code of each level, set in p1 well ahead of DEN: D = 0 for
* the calibrating conversions, and -3, -2, 0, 2 and 3 for the levels, so the
* residue stays within +-Vref/2.
VT0   TS0   0 pwl 0n {vdd} 1260.25n {vdd} 1260.75n 0 1660.25n 0 1660.75n {vdd}
VT1   TS1   0 pwl 0n {vdd} 1260.25n {vdd} 1260.75n 0 2060.25n 0 2060.75n {vdd}
VT2   TS2   0 pwl 0n {vdd} 1260.25n {vdd} 1260.75n 0 2060.25n 0 2060.75n {vdd}
VT3   TS3   0 pwl 0n 0 2460.25n 0 2460.75n {vdd}
VT4   TS4   0 pwl 0n 0 2460.25n 0 2460.75n {vdd}
VT5   TS5   0 pwl 0n 0 2860.25n 0 2860.75n {vdd}
XT0   TS0   T0    board_signal
XT1   TS1   T1    board_signal
XT2   TS2   T2    board_signal
XT3   TS3   T3    board_signal
XT4   TS4   T4    board_signal
XT5   TS5   T5    board_signal

* ------------------------------------------------------------------------------
* MDAC, amplifier, encoder, next stage and one comparator
* ------------------------------------------------------------------------------
* The stage's own wiring without its sub-ADC, so VCMI comes from the bias
* block and the amplifier holds the summing nodes through P2.
XM VDD 0 VINP VINN VREFP VREFN VCM VCMI SUMP SUMN OUTP OUTN P1 P1B P1E P1EB DEN DENB
+ SP0 SP1 SP2 SPB0 SPB1 SPB2 SZ0 SZ1 SZ2 SZB0 SZB1 SZB2 SN0 SN1 SN2 SNB0 SNB1 SNB2 mdac
XA VDD 0 SUMN SUMP OUTP OUTN CM CM VBCM P1 P1B P2 P2B VCM IBN IBP core
XE DVDD 0 T0 T1 T2 T3 T4 T5 DEN DENB SP0 SP1 SP2 SZ0 SZ1 SZ2 SN0 SN1 SN2
+ SPB0 SPB1 SPB2 SZB0 SZB1 SZB2 SNB0 SNB1 SNB2 encoder

XNCK  CLK   DVDD 0 NP2 NP2B next_stage_clock
XNEXT VDD 0 OUTP OUTN VCM NP2 NP2B next_stage

XC VDD 0 VINP VINN CREFP CREFN P1E P1EB P1L P1LB P2 P2B STB C CB IB0 VBI comparator

* ------------------------------------------------------------------------------
* Sampled difference against the ramp
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(VINP) v(VINN) v(VREFP) v(VREFN) v(VDD) v(P1) v(P1B) v(P1E) v(STB) v(OUTP) v(OUTN) v(XC.DP) v(XC.DN) v(VCMI)
+ v(DVDD) v(XG.SB) v(XM.GATEP) v(XM.XBP.CT) v(XM.XBP.CB) v(XM.XBP.X) v(XM.XBP.K) v(XM.XBP.J)
+ v(XM.XBP.PD) v(XM.XBP.ON) v(XM.XBP.ONB)
+ v(XM.BP0) v(XM.BP1) v(XM.BP2) v(XM.BP3)
+ v(XM.GATEN) v(XM.XBN.CT) v(XM.XBN.CB) v(XM.XBN.X) v(XM.XBN.K) v(XM.XBN.J)
+ v(XM.XBN.PD) v(XM.XBN.ON) v(XM.XBN.ONB)
+ v(XM.BN0) v(XM.BN1) v(XM.BN2) v(XM.BN3)

* A 5 ns ceiling on the step leaves the quiet part of each period to the
* truncation-error control.
let conversions = 16
let first_level = 6
let slope       = 2e6
let step        = 0.02
tran 1n 3210n 0 5n

if time[length(time) - 1] lt 3209e-9
  echo "track: the transient stopped early, no figures"
  quit 1
end

* The outputs are read just before CLK rises, where the next stage samples
* them, and the comparator's preamplifier outputs 0.2 ns before the strobe,
* ahead of the latch's kickback.
let mdac_read = vector(conversions)
let vcmi_read = vector(conversions)
let comp_read = vector(conversions)
let p1e_edge  = vector(conversions)
let p1_edge   = vector(conversions)
let vin_read  = vector(conversions)
let vref_read = vector(conversions)
let half = vdd_control/2
let missed = 0
let k = 0
while k < conversions
  let tout    = 209e-9 + 200e-9*k
  let tsample = 109e-9 + 200e-9*k
  let edge  = k + 1

  * a failed meas keeps its last value, so each starts from a negative mark
  let outp_read = -1
  let outn_read = -1
  let gp_read   = -1
  let gn_read   = -1
  let p1e_fall  = -1
  let p1_fall   = -1
  let stb_rise  = -1
  let vcmi_now  = -1
  let vinp_read = -1
  let vinn_read = -1
  let refp_read = -1
  let refn_read = -1
  meas tran stb_rise  when v(STB)=$&half rise=$&edge
  let tread = stb_rise - 0.2e-9
  meas tran vcmi_now  find v(VCMI)  at=$&tsample
  meas tran outp_read find v(OUTP)  at=$&tout
  meas tran outn_read find v(OUTN)  at=$&tout
  meas tran vinp_read find v(VINP)  at=$&tsample
  meas tran vinn_read find v(VINN)  at=$&tsample
  meas tran refp_read find v(VREFP) at=$&tout
  meas tran refn_read find v(VREFN) at=$&tout
  meas tran gp_read   find v(XC.DP) at=$&tread
  meas tran gn_read   find v(XC.DN) at=$&tread
  meas tran p1e_fall  when v(P1E)=$&half fall=$&edge
  meas tran p1_fall   when v(P1)=$&half  fall=$&edge
  if (outp_read lt 0) or (outn_read lt 0) or (gp_read lt 0) or (gn_read lt 0) or (p1e_fall lt 0) or (p1_fall lt 0) or (stb_rise lt 0) or (vcmi_now lt 0) or (vinp_read lt 0) or (vinn_read lt 0) or (refp_read lt 0) or (refn_read lt 0)
    let missed = 1
  end
  let mdac_read[k] = outp_read - outn_read
  let comp_read[k] = gp_read - gn_read
  let vcmi_read[k] = vcmi_now
  let vin_read[k]  = vinp_read - vinn_read
  let vref_read[k] = refp_read - refn_read
  let p1e_edge[k]  = p1e_fall - (110.25e-9 + 200e-9*k)
  let p1_edge[k]   = p1_fall - (110.25e-9 + 200e-9*k)
  let k = k + 1
end

if missed
  echo "track: a read or an edge was not found, no figures"
  quit 1
end

* Conversions 4 and 5 give the gain from sampled difference to read. A ramp
* sampled at t0 + d reads slope d more than the held level before it.
let mdac_gain = (mdac_read[5] - mdac_read[4])/(2*step)
let comp_gain = (comp_read[5] - comp_read[4])/(2*step)
let mdac_ns   = vector(5)
let comp_ns   = vector(5)
let p1e_ns    = 0
let p1_ns     = 0
let k = 0
while k < 5
  let held = first_level + 2*k
  let ramp = held + 1
  let mdac_ns[k] = (mdac_read[ramp] - mdac_read[held])/(mdac_gain*slope)*1e9
  let comp_ns[k] = (comp_read[ramp] - comp_read[held])/(comp_gain*slope)*1e9
  let p1e_ns = p1e_ns + p1e_edge[ramp]*1e9/5
  let p1_ns  = p1_ns + p1_edge[ramp]*1e9/5
  let k = k + 1
end

* VCMI as each level is sampled. P1's rising edge kicks it by some 30 mV,
* which it recovers well within p1.
let vcmi_at      = vcmi_read[first_level, conversions - 1]
let vcmi_move_mv = (vecmax(vcmi_at) - vecmin(vcmi_at))*1000

* ------------------------------------------------------------------------------
* Booster gate stress
* ------------------------------------------------------------------------------
* Least margin of the supply over any gate-source or gate-drain voltage of
* the boosters and input gates over the whole run, edges included. The supply
* is taken at its own peak on the VDD pin, which rings about 10 mV above the
* corner's value at the clock edges and is what every gate on it sees. The
* clock generator's P1 driver is measured the same way, for the size of an
* ordinary edge kick.
let supply_peak = vecmax(v(VDD))
let margin = 1
let side = 0
while side < 2
  let vin = v(VINP)
  let g   = v(XM.GATEP)
  let ct  = v(XM.XBP.CT)
  let cb  = v(XM.XBP.CB)
  let x   = v(XM.XBP.X)
  let kn  = v(XM.XBP.K)
  let jn  = v(XM.XBP.J)
  let pd  = v(XM.XBP.PD)
  let b0  = v(XM.BP0)
  let b1  = v(XM.BP1)
  let b2  = v(XM.BP2)
  let b3  = v(XM.BP3)
  let on  = v(XM.XBP.ON)
  let onb = v(XM.XBP.ONB)
  if side = 1
    let vin = v(VINN)
    let g   = v(XM.GATEN)
    let ct  = v(XM.XBN.CT)
    let cb  = v(XM.XBN.CB)
    let x   = v(XM.XBN.X)
    let kn  = v(XM.XBN.K)
    let jn  = v(XM.XBN.J)
    let pd  = v(XM.XBN.PD)
    let b0  = v(XM.BN0)
    let b1  = v(XM.BN1)
    let b2  = v(XM.BN2)
    let b3  = v(XM.BN3)
    let on  = v(XM.XBN.ON)
    let onb = v(XM.XBN.ONB)
  end
  let worst = abs(on - cb)
  let worst = worst + (abs(on - vin) - worst)*(abs(on - vin) gt worst)
  let worst = worst + (abs(onb - cb) - worst)*(abs(onb - cb) gt worst)
  let worst = worst + (abs(onb - vin) - worst)*(abs(onb - vin) gt worst)
  let worst = worst + (abs(x - g) - worst)*(abs(x - g) gt worst)
  let worst = worst + (abs(x - ct) - worst)*(abs(x - ct) gt worst)
  let worst = worst + (abs(on - x) - worst)*(abs(on - x) gt worst)
  let worst = worst + (abs(on - v(VDD)) - worst)*(abs(on - v(VDD)) gt worst)
  let worst = worst + (abs(pd - cb) - worst)*(abs(pd - cb) gt worst)
  let worst = worst + (abs(pd) - worst)*(abs(pd) gt worst)
  let worst = worst + (abs(pd - kn) - worst)*(abs(pd - kn) gt worst)
  let worst = worst + (abs(pd - jn) - worst)*(abs(pd - jn) gt worst)
  let worst = worst + (abs(onb - jn) - worst)*(abs(onb - jn) gt worst)
  let worst = worst + (abs(onb) - worst)*(abs(onb) gt worst)
  let worst = worst + (abs(v(VDD) - g) - worst)*(abs(v(VDD) - g) gt worst)
  let worst = worst + (abs(v(VDD) - kn) - worst)*(abs(v(VDD) - kn) gt worst)
  let worst = worst + (abs(g - ct) - worst)*(abs(g - ct) gt worst)
  let worst = worst + (abs(g - vin) - worst)*(abs(g - vin) gt worst)
  let worst = worst + (abs(g - b0) - worst)*(abs(g - b0) gt worst)
  let worst = worst + (abs(g - b1) - worst)*(abs(g - b1) gt worst)
  let worst = worst + (abs(g - b2) - worst)*(abs(g - b2) gt worst)
  let worst = worst + (abs(g - b3) - worst)*(abs(g - b3) gt worst)
  let least = supply_peak - vecmax(worst)
  let margin = margin + (least - margin)*(least lt margin)
  let side = side + 1
end
let driver_mv = (supply_peak - vecmax(abs(v(XG.SB) - v(P1))))*1000

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let levels = vector(5)*0.125 + 0.55
let k = 0
while k < 5
  let level = levels[k]
  let lag   = p1e_ns - mdac_ns[k]
  let comp  = comp_ns[k]
  echo "level $&level V: MDAC samples $&lag ns before P1E falls, comparator $&comp ns after t0"
  let k = k + 1
end
echo "P1E falls $&p1e_ns ns and P1 $&p1_ns ns after t0, read gains $&mdac_gain and $&comp_gain"

let spread_ns = vecmax(mdac_ns) - vecmin(mdac_ns)
let delay_ns  = p1e_ns - mean(mdac_ns)
let skew_ns   = mean(comp_ns - mdac_ns)
let skew_spread_ns = vecmax(comp_ns) - vecmin(comp_ns)
let stress_margin_mv = margin*1000
echo "spread_ns = $&spread_ns"
echo "delay_ns = $&delay_ns"
echo "skew_ns = $&skew_ns"
echo "skew_spread_ns = $&skew_spread_ns"
echo "stress_margin_mv = $&stress_margin_mv"
echo "vcmi_move_mv = $&vcmi_move_mv"

* ------------------------------------------------------------------------------
* Held conversions and the output's settling, for the pipeline model
* ------------------------------------------------------------------------------
* The two calibrating conversions and the held one of each level, with the
* code that the bench sets. The output is written over the whole run.
compose held_at values 4 5 6 8 10 12 14
let held_code = vector(7)*0
let held_code[2] = -3
let held_code[3] = -2
let held_code[5] = 2
let held_code[6] = 3
let held_vin  = vector(7)
let held_vout = vector(7)
let held_vref = vector(7)
let k = 0
while k < 7
  let n = held_at[k]
  let held_vin[k]  = vin_read[n]
  let held_vout[k] = mdac_read[n]
  let held_vref[k] = vref_read[n]
  let k = k + 1
end
let vout_pins = v(OUTP) - v(OUTN)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata track_output.txt vout_pins
set waves = $curplot
setplot new
let conversion = {$waves}.held_at
let vin  = {$waves}.held_vin
let vout = {$waves}.held_vout
let vref = {$waves}.held_vref
let code = {$waves}.held_code
setscale conversion
wrdata track_held.txt vin vout vref code
setplot $waves

let peak_mv = (supply_peak - vdd_control)*1000
echo "supply peak $&peak_mv mV over the corner's value"
echo "P1 driver margin over its own gate-drain voltage $&driver_mv mV"
.endc
.end
