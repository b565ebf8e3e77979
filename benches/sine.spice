sine: whole stage on a sampled sine
* ==============================================================================
* sine.spice  Residue of the whole stage on a sine near Nyquist
* ==============================================================================
.include $ROOT/benches/loads/board.spice
.include $ROOT/benches/loads/next_stage.spice
.include $ROOT/spice/stage1.spice
.csparam vdd_control = {vdd}

* reltol as in the stage deck. The charge floor stays at ngspice's 1e-14: at
* the stage deck's 1e-13 a latch was stepped over and a decision at ss_cold
* lay 116 mV past its threshold, where the default put every decision within
* 8 mV (design notes, section 1.2).
.options reltol=1e-3 klu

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

* ------------------------------------------------------------------------------
* Clock and input
* ------------------------------------------------------------------------------
* CLK rises at 10 ns + k 200 ns; conversion k samples while it is high.
VCK   CKS   0 pulse(0 {vdd} 10n 0.5n 0.5n 99.5n 200n)
XCK   CKS   CLK   board_signal

* -1 dBFS of the nominal 0.5 V full scale, differential around VCM, with
* cycles periods in 32 conversions (15 near Nyquist, 7 near 1 MHz)
.param cycles    = 15
.param amplitude = {0.5*pwr(10, -1/20)}
.param frequency = {cycles*5e6/32}
.csparam amplitude_control = {amplitude}
.csparam frequency_control = {frequency}
VIP   IPS   0 sin(0.8 {amplitude/2} {frequency})
VIN   INS   0 sin(0.8 {-amplitude/2} {frequency})
XIP   IPS   VINP  board_signal
XIN   INS   VINN  board_signal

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
save v(VOUTP) v(VOUTN) v(VREFP) v(VREFN) v(IBIAS) v(xdut.p1e)
+ v(T0) v(T1) v(T2) v(T3) v(T4) v(T5)

let conversions = 42
* one print point a nanosecond for the outputs; steps of up to 5 ns in quiet
* stretches
tran 1n 8410n 0 5n

* The sampling instant of conversion k is P1E's fall after CLK rises. A meas
* that finds nothing keeps its last value, which the post script sees as two
* equal instants.
let half     = vdd_control/2
let instants = vector(conversions)
let k = 0
while k < conversions
  let start = (10 + 200*k)*1e-9
  meas tran fall_time when v(xdut.p1e)=$&half fall=1 td=$&start
  let instants[k] = fall_time
  let k = k + 1
end

* one sample a nanosecond, so sample n is at n ns; linearize makes a new plot
set transient = $curplot
let vout_pins = v(VOUTP) - v(VOUTN)
let vref_pins = v(VREFP) - v(VREFN)
linearize vout_pins vref_pins v(T0) v(T1) v(T2) v(T3) v(T4) v(T5)
let half     = vdd_control/2
let instants = {$transient}.instants

if length(time) < 8411
  echo "sine: the transient stopped early, no samples written"
  quit 1
end

let sampled   = vector(conversions)
let vout      = vector(conversions)
let vref      = vector(conversions)
let bit0      = vector(conversions)
let bit1      = vector(conversions)
let bit2      = vector(conversions)
let bit3      = vector(conversions)
let bit4      = vector(conversions)
let bit5      = vector(conversions)
let amplitude = vector(conversions)
let frequency = vector(conversions)

* outputs 1 ns before CLK rises again; the sine's own terms on every row
let k = 0
while k < conversions
  let tout = 209 + 200*k
  let sampled[k]   = tout*1e-9
  let vout[k]      = vout_pins[tout]
  let vref[k]      = vref_pins[tout]
  let bit0[k]      = v(T0)[tout] gt half
  let bit1[k]      = v(T1)[tout] gt half
  let bit2[k]      = v(T2)[tout] gt half
  let bit3[k]      = v(T3)[tout] gt half
  let bit4[k]      = v(T4)[tout] gt half
  let bit5[k]      = v(T5)[tout] gt half
  let amplitude[k] = amplitude_control
  let frequency[k] = frequency_control
  let k = k + 1
end

set samples = $curplot
setplot new
let time      = {$samples}.sampled
let instant   = {$samples}.instants
let vout      = {$samples}.vout
let vref      = {$samples}.vref
let t0        = {$samples}.bit0
let t1        = {$samples}.bit1
let t2        = {$samples}.bit2
let t3        = {$samples}.bit3
let t4        = {$samples}.bit4
let t5        = {$samples}.bit5
let amplitude = {$samples}.amplitude
let frequency = {$samples}.frequency
setscale time
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata sine_samples.txt instant vout vref t0 t1 t2 t3 t4 t5 amplitude frequency
.endc
.end
