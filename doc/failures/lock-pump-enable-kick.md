# Enabling the pump kicks the filter, and the loop takes a microsecond to remove it

In CI's lock runs of the previous commit, the filter's charge (19.1 pF inner node and 1.8 pF at
vctrl) rose by 3.1 to 3.3 fC in the reference cycle in which the pump was enabled in each
balance run at typical (1.5 to 1.8 fC at slow, 4.0 fC at fast), and by a further 0.3 fC over the
next three cycles. In the settling run the enable came 60 ps before a reference edge instead of in
the quiet time before it (the hold ended at HOLD cycles, not HOLD cycles less the quiet time),
and the kick was 4.2 fC at typical. Nothing else was wrong with the settling run's start: the
prediction from the balance run's net charge over the pump's slope near balance (0.056 fC/ps on
the pfd bench) puts vctrl at 0.47358 V, and a development run with eight checks settled at
0.47361 V.

Cause: 3.5 fC raises vctrl by 0.17 mV, about 100 kHz of the oscillator, which the pulses hold
with a phase shift near 0.2 ps. The pump sees only that shift, about 0.01 fC a cycle near its
balance, so the type-I loop removes the kick over about a microsecond: the settling run's static
error moved 0.38, 0.25 and 0.13 ps in its three 100 ns checks, against 0.05 ps. The kick itself
comes from the pump's enable: its internal nodes settle to the pump's currents in the first
cycles after `cp_en` rises.

Fix in the bench: the settling run enables the pump in the quiet time, like the balance runs.
Each balance run reads the kick (the charge over the enable's cycle and the three after it, less
four cycles of the net charge read at its end), and the settling and transistor runs start with
both filter nodes lower by the kick read in the balance run at the chosen code, over the filter's whole capacitance, so that the
kick brings the filter to the predicted state. Their operating point is still found at the held
state (or the settled state), and the 1 S hold moves the nodes in the first nanosecond, before
the loops close. A development run of the typical settling part with the start lowered by
3.4 fC moved 0.59, 0.19, 0.095 and 0.035 ps in its four checks and passed at the fourth, against
the eighth before; the settling run now has four checks.

What remains: the kick first lands on the 1.8 pF node and raises vctrl by about 1.7 mV for the
16 ns that the filter's resistor takes to share it, so the oscillator runs about 1 MHz fast and
the phase moves about 2 ps, which the pump integrates into about 1 fC more over the next 25
cycles. The lowered start does not cancel that part, and the loop removes it on its slow mode.
Reading the kick only in a balance run also leaves the balance runs themselves unlowered, as
before; lowering them by a kick read in the trim run overcorrected, because there the pump's
charge a cycle is 2 to 3 fC and still falling when the kick is read.

Not fixed in the circuit: a pump whose enable moves no charge into vctrl (its sources kept
running into the dump node while disabled) would remove the kick and the need to predict it.
