# Transistor run judged its correction against the behavioural lock point

The transistor run gives the loop a 5 ps phase step from the settled state of the settling run,
and first judged the correction against that run's offset between pulse and zero crossing. At
typical the step then seemed to grow, from 7.3 ps at the first pulse to 10.9 ps over the last
five cycles, and `correction_right` was 0. The whole transistor tank ran at 7.996 GHz at the
settled vctrl (its period over the last nanosecond before the pulses start was 125.06 ps), about
4 MHz below the vco bench's fit, so its own lock point lay about 11 ps from the behavioural one.
The pulses pulled the tank from -0.06 ps to 4.4 ps within three cycles, which is the correction
the run is there to show, and the pump's charge had the right sign.

The step is now judged by the tank's own moves: the move from one pulse to the next must fall
by at least half from the first cycle to the fourth (2.92 ps, then 0.23 ps at typical). The
fit's error is still in the run's figures as `fit_error_ps`, and the static error is where the
transistor loop itself settles (R20).
