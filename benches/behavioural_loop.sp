canlock behavioural loop in the phase domain

* LOOP PARAMETERS
.param fref=250e6 ndiv=32 icp=100e-6 kvco=600e6
.param rzero=10e3 czero=19e-12 cshunt=1.7e-12
.param vmid=0.6 ffree=7.976e9       ; free-running at vmid, 40 mV below lock
.param tdiv=300e-12                 ; divider path, tank to fb
.param tinj=65e-12 tpulse=30e-12 beta=0.2
.param tedge=0.5e-9 tpump=100e-12

* PART SETTINGS
.param cpon=1 injon=0
.param vstart={vmid} vseries={vmid} lead0={tdiv}

* DERIVED
.param twopi=6.283185307179586 f0={ndiv*fref} tref={1/fref}
.param thalf={0.5e12/f0} tcentre={(tinj+tpulse/2)*1e12}
.param kinj={-ln(1-beta)/tpulse}

* REFERENCE WINDOWS
* Each cycle's pump charge, icp times the fb-to-ref time, is spread over a fixed 100 ps
* window, whose corners are breakpoints, so the charge is exact at any timestep. The
* window is placed tdiv ahead of the reference edge, where the tank edge that becomes
* fb leaves the oscillator, so the pump sees the phase from before this cycle's pulse.
Vpump pumpwin 0 PULSE(0 1 {tedge+tref-tdiv} 1p 1p {tpump-1p} {tref})
Vinj injwin 0 PULSE(0 1 {tedge+tinj} 1p 1p {tpulse-1p} {tref})

* VCO EXCESS PHASE
Ctheta theta 0 1 ic={twopi*f0*lead0}
Btheta 0 theta I=twopi*(ffree + kvco*(v(vctrl)-vmid) - f0) + twopi*f0*1e-12*injon*kinj*v(injwin)*v(injerr)
Blead lead 0 V=1e12*v(theta)/(twopi*f0)

* INJECTION ERROR
* Both zero crossings are lock points, so the crossing-to-pulse-centre time is taken modulo half a period.
Binjerr injerr 0 V=(-v(lead)-tcentre) - thalf*floor((-v(lead)-tcentre)/thalf + 0.5)

* DIVIDERS AND PHASE DETECTOR
Bfb fbphase 0 V=v(theta)/ndiv
Bperr perr 0 V=1e12*(tdiv - v(fbphase)/(twopi*fref))
Bpump 0 vctrl I=cpon*icp*1e-12*max(min(v(perr),1e12*tref),-1e12*tref)*v(pumpwin)/tpump

* LOOP FILTER
C2 vctrl 0 {cshunt} ic={vstart}
Rzero vctrl series {rzero}
C1 series 0 {czero} ic={vseries}

.csparam fref={fref} ndiv={ndiv} icp={icp} kvco={kvco} vmid={vmid} ffree={ffree} tdiv={tdiv} rzero={rzero} czero={czero} cshunt={cshunt}
.csparam tedge={tedge} tref={tref} tinj={tinj}

.control
set num_threads=1

* OPEN LOOP
let ctotal = czero + cshunt
let kloop = icp*kvco/(ndiv*ctotal)
let tzero = rzero*czero
let tpole = rzero*czero*cshunt/ctotal
let wlow = 2*pi*1e4
let whigh = 2*pi*1e10
repeat 200
  let w = sqrt(wlow*whigh)
  let gain = kloop/(w*w)*sqrt((1 + (w*tzero)^2)/(1 + (w*tpole)^2))
  if gain > 1
    let wlow = w
  else
    let whigh = w
  end
end
let bandwidth = w/(2*pi)/1e6
let margin = (atan(w*tzero) - atan(w*tpole))*180/pi
echo "bandwidth_mhz = $&bandwidth"
echo "phase_margin_deg = $&margin"

* PART 1
tran 100p 250n uic
let last = length(time) - 1
let errsize = abs(v(perr))
let vlock = vmid + (ndiv*fref - ffree)/kvco
let finalerror = v(perr)[last]
let finalvctrl = (v(vctrl)[last] - vlock)*1e3
echo "part1_error_ps = $&finalerror"
echo "part1_vctrl_mv = $&finalvctrl"
if errsize[last] < 1
  let above = (errsize ge 1)*vector(length(time))
  let settle = time[vecmax(above) + 1]*1e9
  echo "settle_ns = $&settle"
else
  echo "part 1 ends with the phase error above 1 ps"
  echo "settle_ns = nan"
end

* PART 2
* Parts 2 and 3 start from the settled lock point, so that they do not inherit what
* part 1 leaves unsettled.
set vlock = "$&vlock"
let lockstep = tdiv + 20e-12
set leadstep = "$&lockstep"
alterparam cpon = 0
alterparam injon = 1
alterparam vstart = $vlock
alterparam vseries = $vlock
reset
tran 100p 120n uic
let last = length(time) - 1
let offset = v(perr)[last]
echo "offset_ps = $&offset"

* PART 3
* Errors are read 20 ps ahead of a window, where the phase only drifts, because a time
* passed through the echo of a vector is rounded to 1 ps.
alterparam cpon = 1
alterparam lead0 = $leadstep
reset
tran 100p 400n uic
let tmiddle = tedge + 49*tref - tdiv - 20e-12
let tend = tedge + 99*tref - tdiv - 20e-12
let tbefore = tedge + 74*tref + tinj - 20e-12
let tfinal = tedge + 99*tref + tinj - 20e-12
meas tran part3_fb_middle find v(perr) at=$&tmiddle
meas tran part3_fb_end find v(perr) at=$&tend
meas tran part3_error_before find v(injerr) at=$&tbefore
meas tran part3_error_final find v(injerr) at=$&tfinal
let staticerror = abs(part3_error_final)
let drift = abs(part3_error_final) - abs(part3_error_before)
echo "static_error_ps = $&staticerror"
echo "drift_ps = $&drift"

* The pump error decays to zero on the slow mode alone, so two readings give its time constant.
let ratio = part3_fb_middle/part3_fb_end
if ratio > 1
  let tau = (tend - tmiddle)/ln(ratio)*1e6
  echo "tau_us = $&tau"
else
  echo "part 3 shows no decay of the pump error"
  echo "tau_us = nan"
end
.endc

.end
