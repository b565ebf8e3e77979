* noise: input-referred noise of the stage in its hold state plus sampling kT/C
* ==============================================================================
* noise.spice  Input-referred noise of the stage in its hold state
* ==============================================================================
.include loads/board.spice
.include loads/next_stage.spice

* ------------------------------------------------------------------------------
* Supplies, references, input and bias
* ------------------------------------------------------------------------------
VSUP  SUP   0 {vdd}
XSUP  SUP   VDD  board_supply
VCMS  VCMS  0 0.8
XVCM  VCMS  VCM  board_signal
VRPS  VRPS  0 1.05
XVRP  VRPS  REFP board_signal
VRNS  VRNS  0 0.55
XVRN  VRNS  REFN board_signal
VIPS  VIPS  0 0.8
XVIP  VIPS  VIP  board_signal
VINS  VINS  0 0.8
XVIN  VINS  VIN  board_signal
IB    0     IBIAS 10u
XIB   IBIAS board_bias
VHI   HI    0 {vdd}

* ------------------------------------------------------------------------------
* Stage in the hold state, D = 0
* ------------------------------------------------------------------------------
* P1, P1E and the input boosters off, DEN on, every DAC unit on VCM, the next
* stage tracking. SUMP drives the core's INN, as in the stage.
XBIAS VDD 0 IBIAS IBN IBP K0 K1 K2 K3 K4 K5 VCMI VBCM VBI bias
XCORE VDD 0 SUMN SUMP OUTP OUTN CM CM VBCM 0 HI HI 0 VCM IBN IBP core
XMDAC VDD 0 VIP VIN REFP REFN VCM VCMI SUMP SUMN OUTP OUTN 0 HI 0 HI HI 0
+ 0 0 0 HI HI HI HI HI HI 0 0 0 0 0 0 HI HI HI mdac
XLOAD VDD 0 OUTP OUTN VCM HI 0 next_stage

* Operating point. The summing nodes and the CMFB's control node have no DC
* path. Inductors hold them from loops filtered to below 1 Hz: the summing
* nodes at VCMI with the outputs at zero, the control node where the switched
* capacitors settle (the sense capacitors holding VCM - VBCM). Inductors make
* no noise and, unlike resistors, leave the nodes floating over the whole band.
* They would upset a transient's first step, but this deck runs none.
EDP   DP    0 vol='V(VCMI) + 0.5*(V(OUTP) - V(OUTN))'
EDN   DN    0 vol='V(VCMI) - 0.5*(V(OUTP) - V(OUTN))'
ECM   CMS   0 vol='V(VBCM) + 0.5*(V(OUTP) + V(OUTN)) - V(VCM)'
RDPF  DP    DPF   1e6 noisy=0
RDNF  DN    DNF   1e6 noisy=0
RCMF  CMS   CMF   1e6 noisy=0
CDPF  DPF   0     1u
CDNF  DNF   0     1u
CCMF  CMF   0     1u
LDP   DPF   SUMP  1e9
LDN   DNF   SUMN  1e9
LCM   CMF   CM    1e9

* charge into the summing nodes for the gain
IQP   0     SUMP  DC 0 AC 0.5
IQN   0     SUMN  DC 0 AC -0.5

* simulation temperature for kT/C
BTK   TK    0 V = temper + 273.15

.nodeset v(OUTP)=0.8 v(OUTN)=0.8

.control
set num_threads=1
* KLU gives wrong .noise results
option sparse itl1=1000

* ------------------------------------------------------------------------------
* Hold state
* ------------------------------------------------------------------------------
op
set hold = $curplot
let vod    = v(outp) - v(outn)
let vocm   = 0.5*(v(outp) + v(outn))
let sum_p  = v(sump) - v(vcmi)
let sum_n  = v(sumn) - v(vcmi)
let flip_p = v(xmdac.bp3) - v(outp)
let flip_n = v(xmdac.bn3) - v(outn)
let dac_p  = max(max(abs(v(xmdac.bp0) - v(vcm)), abs(v(xmdac.bp1) - v(vcm))), abs(v(xmdac.bp2) - v(vcm)))
let dac_n  = max(max(abs(v(xmdac.bn0) - v(vcm)), abs(v(xmdac.bn1) - v(vcm))), abs(v(xmdac.bn2) - v(vcm)))
let dac    = max(dac_p, dac_n)
let boost  = max(v(xmdac.gatep), v(xmdac.gaten))
echo "hold state: outputs $&vod V apart at $&vocm V, summing nodes $&sum_p and $&sum_n V from VCMI"
echo "hold state: flip plates $&flip_p and $&flip_n V from the outputs, DAC plates within $&dac V of VCM, input gates at $&boost V"

* The outputs must sit on zero and near VCM, the summing nodes on VCMI, the
* flip units on the outputs and every DAC unit on VCM, with the input gates off.
set hold_ok = 1
if abs(vod) gt 1e-3 or abs(vocm - 0.8) gt 0.05
  set hold_ok = 0
end
if abs(sum_p) gt 10e-3 or abs(sum_n) gt 10e-3
  set hold_ok = 0
end
if abs(flip_p) gt 1e-3 or abs(flip_n) gt 1e-3 or dac gt 1e-3 or boost gt 0.1
  set hold_ok = 0
end
if $hold_ok = 0
  echo "noise: the operating point is not the hold state, no figure"
  quit 1
end

* sampled capacitance of each side, as simulated at this corner
let cs_p = @c.xmdac.xcp0.c1[capacitance] + @c.xmdac.xcp1.c1[capacitance] + @c.xmdac.xcp2.c1[capacitance] + @c.xmdac.xcp3.c1[capacitance]
let cs_n = @c.xmdac.xcn0.c1[capacitance] + @c.xmdac.xcn1.c1[capacitance] + @c.xmdac.xcn2.c1[capacitance] + @c.xmdac.xcn3.c1[capacitance]
let tk   = v(tk)

* ------------------------------------------------------------------------------
* Gain from the held input to the output
* ------------------------------------------------------------------------------
* The held input is charge on the summing nodes, so the gain is the output
* per unit of charge injected there, times the sampled capacitance.
ac lin 1 10k 10k
let hold_gain = 2*pi*real(frequency)*real(mag(v(outp,outn)))*0.5*({$hold}.cs_p + {$hold}.cs_n)
set gain_plot = $curplot

* ------------------------------------------------------------------------------
* Output noise and its parts
* ------------------------------------------------------------------------------
* One point a summary makes .noise keep every device's part, which the log
* lists for the split into amplifier, switches and pins.
noise v(outp,outn) iqp dec 20 1k 10g 1
setplot noise2
print all

let hold_gain       = {$gain_plot}.hold_gain
let sampled_cap_ff  = 1e15*0.5*({$hold}.cs_p + {$hold}.cs_n)
let output_noise_uv = 1e6*onoise_total
* Each side samples a charge noise of kT Cs on its four units (Cs), which is
* kT/Cs at the input.
let ktc_uv          = 1e6*sqrt(1.380649e-23*{$hold}.tk*(1/{$hold}.cs_p + 1/{$hold}.cs_n))
let input_noise_uv  = sqrt((output_noise_uv/hold_gain)^2 + ktc_uv^2)
echo "output noise from 1 kHz to 10 GHz, referred to the input through the hold gain"
print hold_gain sampled_cap_ff output_noise_uv ktc_uv input_noise_uv
.endc
.end
