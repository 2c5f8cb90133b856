# Balance trim code changes disturbed the trim

The first steering sent unused weights to vdd through PMOS switches. A code change then swung the steering nodes by 0.6 V, and their charge, with the kick they gave the cascode gates, came out of vctrl as a tail of several microamperes over about 8 ns. The unused weights then went to a park diode near 0.4 V, still through PMOS switches. Those could not pass 2.5 uA at that level, so at code 0 the MSB node fell to 20 mV, its sink left saturation, and every MSB change began with the same tail.

The park switches are now NMOS, driven by the code bits through one shared enable, and the park diode sits near 0.6 V, the middle of the window, so the steering nodes hardly move when vctrl is there. With the diode still at 0.4 V the change from code -1 to 0 took 10 ns to settle at slow. A series pair in the MSB path had also lowered the MSB current by 0.25 %, which made that step 0.69 of a unit, so the MSB now has a single switch behind an inverter.

Trim runs of the pump and bias alone on the schematic (vctrl held at 0.6 V, pfd bench trim deck, 10 ns a code) now give steps of 0.96 to 1.06 units at typical and 0.95 to 1.08 at slow. The largest charge that a code change puts into vctrl is 2.9 fC at typical and 2.2 fC at slow, at the change to code -64.
