* amp_loop: differential and common-mode loop gain of the residue amplifier in the hold configuration
* ==============================================================================
* amp_loop.spice  Loop gains and closed-loop step at three output levels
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
XBIAS VDD 0 IBIAS IBN IBP K0 K1 K2 K3 K4 K5 VCMI VBCM VBI bias
XCORE VDD 0 INP INN OUTP OUTN CMO CMI VBCM 0 HI HI 0 VCM IBN IBP core
XMDAC VDD 0 VIP VIN REFP REFN VCM VCMI SUMP SUMN OUTP OUTN 0 HI 0 HI HI 0
+ 0 0 0 HI HI HI HI HI HI 0 0 0 0 0 0 HI HI HI mdac
XLOAD VDD 0 OUTP OUTN VCM HI 0 next_stage

* Differential break at the amplifier inputs (SUMP drives INN, SUMN drives
* INP), common-mode break between CMO and CMI. Each is a series voltage source
* and a shunt current source for the double-injection loop gain.
VTDP  INN   SUMP  DC 0 AC 0.5
VTDN  INP   SUMN  DC 0 AC -0.5
ITDP  0     SUMP  DC 0 AC 0
ITDN  0     SUMN  DC 0 AC 0
VTC   CMI   CMO   DC 0 AC 0
ITC   0     CMO   DC 0 AC 0

* Operating point. The summing nodes and the CMFB's control node have no DC
* path. 10 Mohm resistors hold them from loops filtered to below 1 Hz: the
* summing nodes at VCMI with the output on VTARGET, the residue of the level
* under test, and the control node where the switched capacitors settle (the
* sense capacitors holding VCM - VBCM). Weaker resistors lose the summing
* nodes to switch leakage at 125 C.
VTARGET TGT 0 0
EDP   DP    0 vol='V(VCMI) + 0.5*(V(OUTP) - V(OUTN) - V(TGT))'
EDN   DN    0 vol='V(VCMI) - 0.5*(V(OUTP) - V(OUTN) - V(TGT))'
ECM   CMS   0 vol='V(VBCM) + 0.5*(V(OUTP) + V(OUTN)) - V(VCM)'
RDPF  DP    DPF   1e6
RDNF  DN    DNF   1e6
RCMF  CMS   CMF   1e6
CDPF  DPF   0     1u
CDNF  DNF   0     1u
CCMF  CMF   0     1u
RDP   DPF   SUMP  1e7
RDN   DNF   SUMN  1e7
RCMO  CMF   CMO   1e7

* ------------------------------------------------------------------------------
* Charge step into the summing nodes
* ------------------------------------------------------------------------------
* 10 fF a side against the 250 fF flip capacitor: 0.5 V on each moves the
* differential output by -40 mV.
.param cstep=10f vstep=0.5 cflip=250f
.csparam cstep={cstep}
.csparam vstep={vstep}
.csparam cflip={cflip}
VSTP  STP   0     PWL(0 0 5n 0 6n {vstep})
VSTN  STN   0     PWL(0 0 5n 0 6n {-vstep})
CSTP  STP   SUMP  {cstep}
CSTN  STN   SUMN  {cstep}

.nodeset v(OUTP)=0.8 v(OUTN)=0.8

.control
set num_threads=1
save v(outp) v(outn) v(sump) v(sumn) v(vcmi) v(inn) v(inp) i(vtdp) i(vtdn) v(cmo) v(cmi) i(vtc)

* The flip switch's resistance moves with the output level, so the loop is
* measured at a zero residue and at +-0.4 V (Vin = +-0.1 V, D = 0).
let pm_least = 1e3
let cm_least = 1e3
set levels_ok = 1
set steps_ok = 1
foreach vin 0 0.1 -0.1
  alter vips dc = 0.8 + ($vin)/2
  alter vins dc = 0.8 - ($vin)/2
  alter vtarget dc = 4*($vin)

* ------------------------------------------------------------------------------
* Operating point and closed-loop step
* ------------------------------------------------------------------------------
* .ac reads a margin about any equilibrium that .op finds, held or not, so the
* margins count only where the loop also settles a step from the level's
* operating point. The transient's initial solution is that operating point,
* and no separate op is run.
  tran 2n 100n 0 2n

* The output must sit within 20 mV and 10% of 4 Vin and its common mode within
* 50 mV of VCM, with the summing nodes within 10 mV of VCMI.
  let target   = 4*($vin)
  let vstatic  = v(outp)[0] - v(outn)[0]
  let cmstatic = 0.5*(v(outp)[0] + v(outn)[0])
  let sumoff   = max(abs(v(sump)[0] - v(vcmi)[0]), abs(v(sumn)[0] - v(vcmi)[0]))
  if abs(vstatic - target) ge 20e-3 + 0.1*abs(target) or abs(cmstatic - 0.8) ge 0.05 or sumoff ge 10e-3
    set levels_ok = 0
  end
  echo "level $vin: static output $&vstatic V against $&target V, common mode $&cmstatic V"

* The differential output must rest within 0.2 mV before the step and over
* the last 20 ns, and the common mode within 2 mV over the last 20 ns. The
* step must lie within 25% of the charge over the nominal flip capacitor,
* because the kit's MIM corners move that capacitor by 13% either way.
  let vo      = v(outp) - v(outn)
  let cm      = 0.5*(v(outp) + v(outn))
  let early   = time le 5e-9
  let late    = time ge 80e-9
  let pre_hi  = vecmax(vo - 1e3*(1 - early))
  let pre_lo  = vecmin(vo + 1e3*(1 - early))
  let end_hi  = vecmax(vo - 1e3*(1 - late))
  let end_lo  = vecmin(vo + 1e3*(1 - late))
  let cm_hi   = vecmax(cm - 1e3*(1 - late))
  let cm_lo   = vecmin(cm + 1e3*(1 - late))
  let vjump   = 0.5*(end_hi + end_lo) - 0.5*(pre_hi + pre_lo)
  let vexpect = -2*cstep*vstep/cflip
  let vrest   = pre_hi - pre_lo
  let vdrift  = end_hi - end_lo
  let cmdrift = cm_hi - cm_lo
  if vrest ge 0.2e-3 or vdrift ge 0.2e-3 or abs(vjump - vexpect) ge 0.25*abs(vexpect) or cmdrift ge 2e-3
    set steps_ok = 0
  end
  echo "level $vin: step $&vjump V against $&vexpect V, moving $&vrest V before and $&vdrift V after, common mode $&cmdrift V"

* ------------------------------------------------------------------------------
* Loop gains
* ------------------------------------------------------------------------------
  alter vtdp acmag = 0.5
  alter vtdn acmag = -0.5
  alter itdp acmag = 0
  alter itdn acmag = 0
  alter vtc acmag = 0
  alter itc acmag = 0
  ac dec 20 1e3 3e9
  let tv = -(v(sump) - v(sumn))/(v(inn) - v(inp))
  set plot_tv = $curplot
  alter vtdp acmag = 0
  alter vtdn acmag = 0
  alter itdp acmag = 0.5
  alter itdn acmag = -0.5
  ac dec 20 1e3 3e9
  let iload = -(i(vtdp) - i(vtdn))
  let ri = (1 - iload)/iload
  let td = ({$plot_tv}.tv*ri - 1)/({$plot_tv}.tv + ri + 2)
  let magd = db(td)
  let phd  = 180/pi*cph(td)
* A failed meas keeps the value already there, which here reads as a zero
* margin.
  let fud  = 0
  let phud = -180
  meas ac fud  when magd=0 fall=1
  meas ac phud find phd when magd=0 fall=1
  set pm_now = $&phud
  set fu_now = $&fud
  alter itdp acmag = 0
  alter itdn acmag = 0
  alter vtc acmag = 1
  ac dec 20 1e3 3e9
  let tvc = -v(cmo)/v(cmi)
  set plot_tvc = $curplot
  alter vtc acmag = 0
  alter itc acmag = 1
  ac dec 20 1e3 3e9
  let iloadc = -i(vtc)
  let ric = (1 - iloadc)/iloadc
  let tc = ({$plot_tvc}.tvc*ric - 1)/({$plot_tvc}.tvc + ric + 2)
  let magc = db(tc)
  let phc  = 180/pi*cph(tc)
  let fuc  = 0
  let phuc = -180
  meas ac fuc  when magc=0 fall=1
  meas ac phuc find phc when magc=0 fall=1
  set cm_now = $&phuc
  echo "level $vin: differential unity at $fu_now Hz, common mode unity at $&fuc Hz"

* The loop gain's phase near 1 kHz sits close to 180 degrees, so the unwrapped
* phase can start a whole turn apart between netlists. The phase at the unity
* crossing is therefore taken into the range from -360 to 0 degrees.
  setplot const
  let pm_level = 180 + $pm_now - 360*ceil($pm_now/360)
  let cm_level = 180 + $cm_now - 360*ceil($cm_now/360)
  echo "level $vin: phase margin $&pm_level deg, common mode $&cm_level deg"
  if pm_level lt pm_least
    let pm_least = pm_level
  end
  if cm_level lt cm_least
    let cm_least = cm_level
  end
end

if $levels_ok = 1 and $steps_ok = 1
  let pm_deg    = pm_least
  let cm_pm_deg = cm_least
else
  let pm_deg    = 0
  let cm_pm_deg = 0
end
print pm_deg
print cm_pm_deg
.endc
.end
