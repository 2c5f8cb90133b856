* cp: charge pump current, up/down mismatch, net charge per cycle and off leakage

.param upon=1 dnon=0 pon=1 enon=1 enend=1 code0=1 code1=0 vhold=0.6
.param trim0=0 trim1=0 trim2=0 trim3=0 trim4=0 trim5=0 trim6=0 trim7=0
.param width=100p edge=40p lag=40p period=4n

* SUPPLY AND CONTROLS
* The dc values set the static sweeps. The pulses copy the PFD in lock, with equal 100 ps
* pulses (at half swing) and the complements one inverter later. Each pulse starts at its dc
* value, because ngspice takes that start value when a sweep point needs source stepping.
* pon = 0 holds them at their dc values.
* The enable steps from enon to enend 1 ns in.
Vdd vdd 0 {vdd}
Vup up 0 dc {vdd*upon} pulse({vdd*upon} {vdd*(upon+pon*(1-2*upon))} 1n {edge} {edge} {width-edge} {period})
Vupb up_b 0 dc {vdd*(1-upon)} pulse({vdd*(1-upon)} {vdd*(1-upon-pon*(1-2*upon))} {1n+lag} {edge} {edge} {width-edge} {period})
Vdn dn 0 dc {vdd*dnon} pulse({vdd*dnon} {vdd*(dnon+pon*(1-2*dnon))} 1n {edge} {edge} {width-edge} {period})
Vdnb dn_b 0 dc {vdd*(1-dnon)} pulse({vdd*(1-dnon)} {vdd*(1-dnon-pon*(1-2*dnon))} {1n+lag} {edge} {edge} {width-edge} {period})
Ven cp_en 0 dc {vdd*enon} pulse({vdd*enon} {vdd*enend} 1n 50p 50p 100n 200n)
Vpreset preset 0 0
Vicp0 icp0 0 {vdd*code0}
Vicp1 icp1 0 {vdd*code1}
Vbal0 bal0 0 {vdd*trim0}
Vbal1 bal1 0 {vdd*trim1}
Vbal2 bal2 0 {vdd*trim2}
Vbal3 bal3 0 {vdd*trim3}
Vbal4 bal4 0 {vdd*trim4}
Vbal5 bal5 0 {vdd*trim5}
Vbal6 bal6 0 {vdd*trim6}
Vbal7 bal7 0 {vdd*trim7}

* BIAS AND LOADS
Xbias ib_vco ib_div8 ib_div4 ib_cp vmid vdd 0 bias
Vvco vdd ib_vco 0.6
Vdiv8 ib_div8 0 0.5
Vdiv4 ib_div4 0 0.5

* PUMP INTO A HELD CONTROL VOLTAGE
Vcpref ib_cp ibias 0
Xpump up up_b dn dn_b cp_en preset icp0 icp1 bal0 bal1 bal2 bal3 bal4 bal5 bal6 bal7 vctrl vmid ibias vdd 0
+ charge_pump
Vctrl vctrl 0 {vhold}

* FILTER RESISTOR
* The loop_filter resistor, four strings in parallel, on its own, so its value at this corner can
* be read at DC.
Vres rtop 0 0.1
Xres rtop 0 0 rsil w=1u l=292u b=4
Xres2 rtop 0 0 rsil w=1u l=292u b=4
Xres3 rtop 0 0 rsil w=1u l=292u b=4
Xres4 rtop 0 0 rsil w=1u l=292u b=4

.control
set num_threads=1
setplot new
set keep = "$curplot"
let worst = 0
let nominal = 0
let leak = 0
let rfilter = 0
let ivco = 0
let idiv8 = 0
let idiv4 = 0
let vmidop = 0
let icpref = 0
let ic0 = 0
let ic1 = 0
let ic2 = 0
let ic3 = 0
let charge = 0
let charge_lo = 0
let charge_mid = 0
let charge_hi = 0
let idle = 0
let enable = 0

* UP AND DOWN OVER THE WINDOW, EVERY CODE
* Index 30 of the sweep is vctrl = 0.6 V.
foreach code 0 1 2 3
  let bit0 = $code % 2
  let bit1 = floor($code / 2)
  alterparam code0 = $&bit0
  alterparam code1 = $&bit1
  alterparam upon = 1
  alterparam dnon = 0
  reset
  dc vctrl 0.3 0.9 0.01
  set upplot = "$curplot"
  alterparam upon = 0
  alterparam dnon = 1
  reset
  dc vctrl 0.3 0.9 0.01
  let idn = -i(vctrl)
  let iup = {$upplot}.i(vctrl)
  let mismatch = 100 * abs(iup - idn) / (0.5 * (iup + idn))
  let peak = vecmax(mismatch)
  let {$keep}.worst = {$keep}.worst + (peak gt {$keep}.worst) * (peak - {$keep}.worst)
  let centre = 0.5 * (iup[30] + idn[30])
  if $code = 0
    let {$keep}.ic0 = centre
  end
  if $code = 1
    let {$keep}.ic1 = centre
    let {$keep}.nominal = peak
  end
  if $code = 2
    let {$keep}.ic2 = centre
  end
  if $code = 3
    let {$keep}.ic3 = centre
  end
end

* NET CHARGE PER CYCLE AT ZERO PHASE ERROR
* Nominal code, vctrl held. The second and third cycles are averaged, after the first pulse
* has disturbed the dump node and vbp once.
alterparam code0 = 1
alterparam code1 = 0
alterparam upon = 0
alterparam dnon = 0
option method=trap
foreach level 0.4 0.6 0.8
  alterparam vhold = $level
  reset
  tran 0.5p 13n 0 2.5p
  meas tran qcycle integ i(vctrl) from=4.5n to=12.5n
  let q = 0.5e15 * qcycle
  let {$keep}.charge = {$keep}.charge + (abs(q) gt {$keep}.charge) * (abs(q) - {$keep}.charge)
  if $level = 0.4
    let {$keep}.charge_lo = q
  end
  if $level = 0.6
    let {$keep}.charge_mid = q
  end
  if $level = 0.8
    let {$keep}.charge_hi = q
  end
end
alterparam vhold = 0.6

* IDLE CURRENT
* Enabled with no pulse, trim at code 0.
alterparam upon = 0
alterparam dnon = 0
reset
dc vctrl 0.3 0.9 0.3
let {$keep}.idle = vecmax(abs(i(vctrl)))

* ENABLE CHARGE
* vctrl held, no pulse, over the 16 ns after the enable.
alterparam pon = 0
alterparam enon = 0
alterparam enend = 1
foreach level 0.3 0.6 0.9
  alterparam vhold = $level
  reset
  tran 1p 17n 0 5p
  meas tran qenable integ i(vctrl) from=1n to=17n
  let q = 1e15 * abs(qenable)
  let {$keep}.enable = {$keep}.enable + (q gt {$keep}.enable) * (q - {$keep}.enable)
end
alterparam vhold = 0.6
alterparam enend = 0
alterparam pon = 1

* OFF LEAKAGE, SWITCHES CLOSED AND OPEN
* The balance trim at code 0 and at both ends, which must all put nothing into vctrl.
alterparam code0 = 1
alterparam code1 = 1
alterparam enon = 0
foreach trim 0 127 128
  let trimbits = $trim
  foreach bit 0 1 2 3 4 5 6 7
    let level = floor(trimbits / 2 ^ $bit) % 2
    alterparam trim$bit = $&level
  end
  foreach state 0 1
    alterparam upon = $state
    alterparam dnon = $state
    reset
    dc vctrl 0.3 0.9 0.01
    let peak = vecmax(abs(i(vctrl)))
    let {$keep}.leak = {$keep}.leak + (peak gt {$keep}.leak) * (peak - {$keep}.leak)
  end
end
foreach bit 0 1 2 3 4 5 6 7
  alterparam trim$bit = 0
end

* FILTER RESISTOR AND BIAS OUTPUTS
* The last sweep left cp_en low, so the pump draws its reference as in every other state.
op
let {$keep}.rfilter = -0.1 / i(vres)
let {$keep}.ivco = i(vvco)
let {$keep}.idiv8 = i(vdiv8)
let {$keep}.idiv4 = i(vdiv4)
let {$keep}.vmidop = v(vmid)
let {$keep}.icpref = i(vcpref)

setplot $keep
let icp_ua = 1e6 * ic1
let icp_r_v = ic1 * rfilter
let leak_na = 1e9 * leak
let code0_ua = 1e6 * ic0
let code2_ua = 1e6 * ic2
let code3_ua = 1e6 * ic3
echo "mismatch_pct = $&nominal"
echo "mismatch_codes_pct = $&worst"
echo "icp_ua = $&icp_ua"
echo "icp_r_v = $&icp_r_v"
echo "leak_na = $&leak_na"
let idle_na = 1e9 * idle
echo "idle_leak_na = $&idle_na"
echo "enable_charge_fc = $&enable"
echo "charge_fc = $&charge"
echo "charge_vctrl04_fc = $&charge_lo"
echo "charge_vctrl06_fc = $&charge_mid"
echo "charge_vctrl08_fc = $&charge_hi"
echo "icp_code0_ua = $&code0_ua"
echo "icp_code2_ua = $&code2_ua"
echo "icp_code3_ua = $&code3_ua"
let vco_ua = 1e6 * ivco
let div8_ua = 1e6 * idiv8
let div4_ua = 1e6 * idiv4
let cpref_ua = 1e6 * icpref
echo "bias_vco_ua = $&vco_ua"
echo "bias_div8_ua = $&div8_ua"
echo "bias_div4_ua = $&div4_ua"
echo "bias_cp_ua = $&cpref_ua"
echo "vmid_v = $&vmidop"
.endc
.end
