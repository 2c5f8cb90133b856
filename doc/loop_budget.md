# Loop budget

The charge-pump loop holds the oscillator's free-running frequency inside the lock range, and the injection pulses set its phase. We checked the pump loop and its interaction with the injection on a phase-domain model (`benches/behavioural_loop.sp`) and on the linear equations below, both with the plan's values: Icp = 100 uA, R = 10 kohm, C1 = 19 pF, C2 = 1.7 pF, Kvco = 600 MHz/V, N = 32, fref = 250 MHz. The circuit's PFD and pump give about 3.3 times Icp at balance (pfd bench), so the filter in `cells/loop_filter.sp` is 2.5 kohm, 73 pF and 3.9 pF, which puts the same loop near 3 MHz with that gain (model bench, datasheet).

## Pump loop

With injection off, the open-loop gain is

```
L(s) = Icp*Kvco/(N*s) * (1 + s*R*C1) / (s*C*(1 + s*R*Cs))      C = C1 + C2, Cs = C1*C2/C
```

with Kvco in Hz/V. The phase margin at the unity-gain frequency wc is atan(wc*R*C1) - atan(wc*R*Cs).

| quantity | value |
|---|---|
| unity-gain frequency | 2.76 MHz |
| phase margin | 58 deg |
| zero, 1/(2 pi R C1) | 0.84 MHz |
| pole, 1/(2 pi R Cs) | 10.2 MHz |
| natural frequency, sqrt(Icp Kvco/(N C))/(2 pi) | 1.51 MHz |
| damping, wn R C1/2 | 0.90 |
| closed-loop time constants | 25 ns (real), 84 ns (complex pair) |

## Part 1 of the lock bench

Part 1 starts from a vctrl preset below the lock point with the pump on and injection off. The phase error peaks near 100 ns and then decays on the 84 ns pair, so 250 ns is not enough.

| preset offset | peak phase error | vctrl within 1 mV | phase within 1 ps | vctrl at 250 ns |
|---|---|---|---|---|
| 10 mV | 36 ps | 350 ns | 545 ns | +1.7 mV |
| 20 mV | 71 ps | 430 ns | 610 ns | +3.5 mV |
| 30 mV | 107 ps | 475 ns | 650 ns | +5.2 mV |
| 40 mV | 142 ps | 500 ns | 675 ns | +6.9 mV |

These come from the behavioural deck's netlist run by hand in ngspice, with part 1 lengthened to 2 us and the free-running frequency moved for each preset. The vctrl times include the pump's ripple on C2. The linear equations give the same phase times within 2 ns and vctrl times 15 to 25 ns shorter.

vctrl must settle within about 1 mV because part 2 holds the pump. A vctrl error dv then shifts the injection-locked phase, and with it the offset that sets the trim, by

```
dt = Kvco*dv / (beta*N*fref^2)
```

which is 1.5 ps/mV at beta = 0.2 and 1.2 ps/mV at beta = 0.25. After 250 ns from a 40 mV preset this is about 10 ps, two trim steps. Part 1 should therefore last at least 500 ns for a 40 mV preset (350 ns for 10 mV), and 700 ns if the phase error must also be within 1 ps.

## Injection on

In each reference cycle the pulse removes a fraction beta of the error between the oscillator's zero crossing and the pulse centre. The pump loop acts on the same phase in two ways. Through the zero resistor, a pump error moves the phase by a fraction Kp of itself within a few R*Cs (15.6 ns). Through the capacitors, it changes the frequency, which adds a drift of G times the pump error in every later cycle.

```
Kp = (Kvco/f0) * Icp*R * (C1/C)^2  = 0.063
G  = Kvco*Icp / (f0*fref*C)        = 1.45e-3       f0 = N*fref
```

Injection is much faster than the pump loop, so after a few cycles the static error e follows a single exponential towards the trim residual r:

```
e(t) = r - (r - e0)*exp(-t/tau)
e0   = r*Kp/(beta + Kp)
tau  = (beta + Kp)*N*fref*C / (Icp*Kvco)
```

e0 is the share that the zero resistor corrects at once when part 3 starts with vctrl at the pump loop's settled value. With Kp = 0 the time constant is the plan's expression, which gives 0.69 us at beta = 0.25. The zero resistor lengthens it to 0.86 us. For the locking dynamics of the pulsed oscillator we refer to the pulsed-oscillator frequency-multiplication thesis, Chapter II, section II.3.2.6.

For a 400 ns part 3 whose trim leaves one whole step (r = 5 ps):

| | beta = 0.2 | beta = 0.25 |
|---|---|---|
| tau, equation | 0.73 us | 0.86 us |
| tau, behavioural deck | 0.73 us | 0.88 us |
| immediate share e0 | 1.2 ps | 1.0 ps |
| static error at 400 ns, equation / deck | 2.8 / 2.6 ps | 2.5 / 2.3 ps |
| change from 300 to 400 ns, equation / deck | 0.32 / 0.37 ps | 0.31 / 0.34 ps |
| distance from settled value at 400 ns, equation / deck | 2.2 / 2.5 ps | 2.5 / 2.8 ps |
| time to come within 0.5 ps of settled value | 1.5 us | 1.8 us |

The deck's beta = 0.25 column comes from the same deck run by hand in ngspice with beta = 0.25, and its settled values from 8 us runs of part 3. These are 5.07 ps and 5.09 ps, as read just before the pulse. The extra 0.07 to 0.09 ps is the drift between the tank edge that the phase detector sees and the pulse. The deck's part 3 also starts from a 20 ps phase step, whose pump charge lowers its static error at 400 ns by about 0.25 ps.

At the end of a 400 ns part 3 the static error is only about halfway to its settled value, although it moves by less than 0.4 ps in the last 100 ns. The lock bench should therefore not take a small last-100 ns change as settled. The settled value can be extrapolated from the end value e and the last-100 ns change de:

```
e_settled = e + de*q/(1 - q)      q = exp(-100 ns/tau) = 0.87 at beta = 0.2
```

On the deck this gives 2.57 + 6.8 * 0.37 = 5.09 ps against 5.07 ps settled. Part 2's offset gives the same value to within 0.1 ps when vctrl has settled. A part 3 of 1.5 to 1.8 us reads it directly.

## Behavioural deck

The deck models the loop in the phase domain and needs no timestep limit.

- The VCO state is the excess phase against 2 pi 8 GHz t, integrated on a 1 F capacitor. Its frequency is ffree + Kvco(vctrl - vmid), with ffree = 7.976 GHz, so vmid is 40 mV below lock.
- The dividers are a phase ratio of 32 with a 300 ps path delay (tdiv).
- The phase detector and pump deliver Icp times the fb-to-ref time in each cycle, spread over a fixed 100 ps window whose corners are breakpoints. The window reads the phase tdiv ahead of the reference edge, where the tank edge that becomes fb is produced, so it does not see that cycle's pulse.
- Injection acts in a 30 ps window at the reference edge plus tinj and removes beta = 0.2 of the error, taken modulo 62.5 ps. tinj = 65 ps leaves a 5 ps residual, since the lock point is at 60 ps.
- Parts 2 and 3 start with vctrl at the lock point, not at the end of part 1. The static error is read just before the last pulse, and tau comes from the pump error at cycles 49 and 99 of part 3, which decays to zero on the slow mode alone.

Figures of the run `signoff sim signoff/canlock.toml behavioural --corner typical` (1.4 s):

| figure | value |
|---|---|
| bandwidth_mhz | 2.763 |
| phase_margin_deg | 57.98 |
| settle_ns | nan (not settled in 250 ns: 64 ps and +6.9 mV at the end) |
| offset_ps | 4.994 |
| static_error_ps | 2.565 |
| drift_ps | 0.370 |
| tau_us | 0.731 |
