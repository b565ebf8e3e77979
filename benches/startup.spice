startup: whole stage from power-up at a fixed input
* ==============================================================================
* startup.spice  Conversions of the whole stage from power-up
* ==============================================================================
.include $ROOT/benches/loads/board.spice
.include $ROOT/benches/loads/next_stage.spice
.include $ROOT/spice/stage1.spice
.csparam vdd_control = {vdd}

* Looser than the configuration's 1e-4, which would double the run time (the
* comparison on the whole staircase is in the design notes). The latches'
* regeneration and the sampling edges are kept in short steps by the guard
* below. The stage deck's raised chgtol is not used here, because at 1e-12 the
* conversion that samples as VDD passes 90% at ss_cold ended on another code
* (design notes, section 1.2), and a start-up is judged on such conversions.
.options reltol=1e-3 klu

* ------------------------------------------------------------------------------
* Supplies, references, bias and input, ramped together
* ------------------------------------------------------------------------------
* Everything rises from 0 in 1 us, so no pin leads the supply and forward
* biases a PMOS switch's drain.
VSUPA SUPA  0 pwl(0 0 1u {vdd})
XSUPA SUPA  VDD   board_supply
VSUPD SUPD  0 pwl(0 0 1u {vdd})
XSUPD SUPD  DVDD  board_supply
VRP   RPS   0 pwl(0 0 1u 1.05)
XRP   RPS   VREFP board_signal
VRN   RNS   0 pwl(0 0 1u 0.55)
XRN   RNS   VREFN board_signal
VCMS  CMS   0 pwl(0 0 1u 0.8)
XCM   CMS   VCM   board_signal
IREF  0     IBIAS pwl(0 0 1u 10u)
XREF  IBIAS board_bias

* Vin = 0.25 V, the middle of code D = 2, so that the settled code does not
* hang on a comparator's own threshold error
VIP   IPS   0 pwl(0 0 1u 0.925)
VIN   INS   0 pwl(0 0 1u 0.675)
XIP   IPS   VINP  board_signal
XIN   INS   VINN  board_signal

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
* CLK runs from the start, rising at 10 ns + k 200 ns, with its high level
* following the supply ramp.
VCKR  CKR   0 pulse(0 1 10n 0.5n 0.5n 99.5n 200n)
BCK   CKS   0 v = v(CKR)*v(SUPD)
XCK   CKS   CLK   board_signal

* ------------------------------------------------------------------------------
* Stage and the next stage's input
* ------------------------------------------------------------------------------
XDUT  VDD DVDD 0 VINP VINN VREFP VREFN VCM IBIAS CLK VOUTP VOUTN T5 T4 T3 T2 T1 T0 stage1

XNCK  CLK   DVDD 0 NP2 NP2B next_stage_clock
XNEXT VDD 0 VOUTP VOUTN VCM NP2 NP2B next_stage

* ------------------------------------------------------------------------------
* Time-step guard of the strobe and the six latches
* ------------------------------------------------------------------------------
.include $ROOT/benches/loads/step_guard.spice

* ------------------------------------------------------------------------------
* Samples
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(VDD) v(VINP) v(VINN) v(VOUTP) v(VOUTN) v(VREFP) v(VREFN)
+ v(T0) v(T1) v(T2) v(T3) v(T4) v(T5)

let conversions = 15
* one print point a nanosecond for the samples; steps of up to 5 ns in quiet
* stretches
tran 1n 3010n 0 5n

* one sample a nanosecond, so sample n is at n ns
let vin_pins  = v(VINP) - v(VINN)
let vout_pins = v(VOUTP) - v(VOUTN)
let vref_pins = v(VREFP) - v(VREFN)
linearize v(VDD) vin_pins vout_pins vref_pins v(T0) v(T1) v(T2) v(T3) v(T4) v(T5)

if length(time) < 3011
  echo "startup: the transient stopped early, no samples written"
  quit 1
end

let sampled = vector(conversions)
let vin     = vector(conversions)
let vout    = vector(conversions)
let vref    = vector(conversions)
let bit0    = vector(conversions)
let bit1    = vector(conversions)
let bit2    = vector(conversions)
let bit3    = vector(conversions)
let bit4    = vector(conversions)
let bit5    = vector(conversions)

* Vin is read 1 ns before CLK falls, the rest 1 ns before CLK rises again.
* The bits are judged against half of the supply at that instant.
let k = 0
while k < conversions
  let tin  = 109 + 200*k
  let tout = 209 + 200*k
  let half = v(VDD)[tout]/2
  let sampled[k] = tout*1e-9
  let vin[k]  = vin_pins[tin]
  let vout[k] = vout_pins[tout]
  let vref[k] = vref_pins[tout]
  let bit0[k] = v(T0)[tout] gt half
  let bit1[k] = v(T1)[tout] gt half
  let bit2[k] = v(T2)[tout] gt half
  let bit3[k] = v(T3)[tout] gt half
  let bit4[k] = v(T4)[tout] gt half
  let bit5[k] = v(T5)[tout] gt half
  let k = k + 1
end

* first sample at which VDD reaches 90%
let n = 0
let vdd90_ns = -1
while n < length(time)
  if v(VDD)[n] ge 0.9*vdd_control
    let vdd90_ns = n
    break
  end
  let n = n + 1
end

set samples = $curplot
setplot new
let time = {$samples}.sampled
let vin  = {$samples}.vin
let vout = {$samples}.vout
let vref = {$samples}.vref
let t0   = {$samples}.bit0
let t1   = {$samples}.bit1
let t2   = {$samples}.bit2
let t3   = {$samples}.bit3
let t4   = {$samples}.bit4
let t5   = {$samples}.bit5
setscale time
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata startup_samples.txt vin vout vref t0 t1 t2 t3 t4 t5

setplot $samples
if vdd90_ns ge 0
  echo "vdd90_ns = $&vdd90_ns"
else
  echo "startup: VDD never reached 90%, no vdd90_ns"
end
.endc
.end
