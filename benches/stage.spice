stage: whole stage on a 32-point input staircase
* ==============================================================================
* stage.spice  Residue staircase of the whole stage
* ==============================================================================
.include $ROOT/benches/loads/board.spice
.include $ROOT/benches/loads/next_stage.spice
.include $ROOT/spice/stage1.spice
.csparam vdd_control = {vdd}

* Looser than the configuration's 1e-4, which would double the run time (the
* comparison on the whole staircase is in the design notes). The latches'
* regeneration and the sampling edges are kept in short steps by the guard
* below, so the charge floor of the truncation error control can rise to 1e-13
* for every other node (design notes, section 1.2).
.options reltol=1e-3 chgtol=1e-13 klu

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

* Three conversions at -0.49 V, then -0.49 to +0.49 V in 32 steps. Each step
* is taken 40 ns before its conversion's CLK rises, in the previous P2.
VIP   IPS   0 pwl
+ 0n 0.555000  760n 0.555000  761n 0.570806  960n 0.570806
+ 961n 0.586613  1160n 0.586613  1161n 0.602419  1360n 0.602419
+ 1361n 0.618226  1560n 0.618226  1561n 0.634032  1760n 0.634032
+ 1761n 0.649839  1960n 0.649839  1961n 0.665645  2160n 0.665645
+ 2161n 0.681452  2360n 0.681452  2361n 0.697258  2560n 0.697258
+ 2561n 0.713065  2760n 0.713065  2761n 0.728871  2960n 0.728871
+ 2961n 0.744677  3160n 0.744677  3161n 0.760484  3360n 0.760484
+ 3361n 0.776290  3560n 0.776290  3561n 0.792097  3760n 0.792097
+ 3761n 0.807903  3960n 0.807903  3961n 0.823710  4160n 0.823710
+ 4161n 0.839516  4360n 0.839516  4361n 0.855323  4560n 0.855323
+ 4561n 0.871129  4760n 0.871129  4761n 0.886935  4960n 0.886935
+ 4961n 0.902742  5160n 0.902742  5161n 0.918548  5360n 0.918548
+ 5361n 0.934355  5560n 0.934355  5561n 0.950161  5760n 0.950161
+ 5761n 0.965968  5960n 0.965968  5961n 0.981774  6160n 0.981774
+ 6161n 0.997581  6360n 0.997581  6361n 1.013387  6560n 1.013387
+ 6561n 1.029194  6760n 1.029194  6761n 1.045000
VIN   INS   0 pwl
+ 0n 1.045000  760n 1.045000  761n 1.029194  960n 1.029194
+ 961n 1.013387  1160n 1.013387  1161n 0.997581  1360n 0.997581
+ 1361n 0.981774  1560n 0.981774  1561n 0.965968  1760n 0.965968
+ 1761n 0.950161  1960n 0.950161  1961n 0.934355  2160n 0.934355
+ 2161n 0.918548  2360n 0.918548  2361n 0.902742  2560n 0.902742
+ 2561n 0.886935  2760n 0.886935  2761n 0.871129  2960n 0.871129
+ 2961n 0.855323  3160n 0.855323  3161n 0.839516  3360n 0.839516
+ 3361n 0.823710  3560n 0.823710  3561n 0.807903  3760n 0.807903
+ 3761n 0.792097  3960n 0.792097  3961n 0.776290  4160n 0.776290
+ 4161n 0.760484  4360n 0.760484  4361n 0.744677  4560n 0.744677
+ 4561n 0.728871  4760n 0.728871  4761n 0.713065  4960n 0.713065
+ 4961n 0.697258  5160n 0.697258  5161n 0.681452  5360n 0.681452
+ 5361n 0.665645  5560n 0.665645  5561n 0.649839  5760n 0.649839
+ 5761n 0.634032  5960n 0.634032  5961n 0.618226  6160n 0.618226
+ 6161n 0.602419  6360n 0.602419  6361n 0.586613  6560n 0.586613
+ 6561n 0.570806  6760n 0.570806  6761n 0.555000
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
* Samples and power
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(VINP) v(VINN) v(VOUTP) v(VOUTN) v(VREFP) v(VREFN) v(IBIAS)
+ v(T0) v(T1) v(T2) v(T3) v(T4) v(T5)
+ i(VSUPA) i(VSUPD) i(VRP) i(VRN) i(VCMS)

let conversions = 35
let settling    = 3
* one print point a nanosecond for the samples; steps of up to 5 ns in quiet
* stretches
tran 1n 7010n 0 5n

* one sample a nanosecond, so sample n is at n ns
let vin_pins  = v(VINP) - v(VINN)
let vout_pins = v(VOUTP) - v(VOUTN)
let vref_pins = v(VREFP) - v(VREFN)
let power = -vdd_control*(i(VSUPA) + i(VSUPD)) - 1.05*i(VRP) - 0.55*i(VRN) - 0.8*i(VCMS) + 10u*v(IBIAS)
let energy = integ(power)
linearize vin_pins vout_pins vref_pins energy v(T0) v(T1) v(T2) v(T3) v(T4) v(T5)

if length(time) < 7011
  echo "stage: the transient stopped early, no samples written"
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
let half    = vdd_control/2

* Vin is read 1 ns before CLK falls, the rest 1 ns before CLK rises again
let k = 0
while k < conversions
  let tin  = 109 + 200*k
  let tout = 209 + 200*k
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

* average over the 32 measured conversions
let first = 10 + 200*settling
let last  = 10 + 200*conversions
let power_mw = (energy[last] - energy[first])/((last - first)*1e-9)*1e3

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
wrdata stage_samples.txt vin vout vref t0 t1 t2 t3 t4 t5

setplot $samples
echo "power_mw = $&power_mw"
.endc
.end
