# Whole transistor tank slips at fast in the transistor run

At fast the settling run settled 199 ns after the pump was enabled (0.045 ps in its second
100 ns), with delay code 43 and balance code -52. The transistor run started from its filter
state. The whole transistor tank's offset from the pulse went from -13.7 ps to -26.2 ps over
six cycles instead of closing, and in the seventh it slipped by one lock point (62.5 ps), so one
reference cycle had no fb edge; over the last five cycles fb sat 25 ps early of where the
settling run's PFD had balanced. The pump's charge grew to 7 fC a cycle while the PFD's error
reached 41 ps.

Cause not yet found. The fit of f(vctrl) at fast comes from three points of the vco bench's band,
and the whole tank carries loads that the vco bench does not (the pulse gate's injection pair
switching, the real dividers); at typical the same difference was about 4 MHz (11 ps of lock
point), which the injection held. At fast β is 0.392 and the lock range wider, so a larger error
of the fit is the first thing to measure: the whole tank's free-running frequency at the
settled vctrl against the fit, from the period that the transistor run measures before its
pulses start.
