# CML divider stuck in its balanced start state

A perfectly symmetric divider driven by a perfectly differential input keeps both outputs equal for ever in a transient, because the operating point starts balanced and nothing breaks the symmetry. The first working sizes showed 5 mV of 8 GHz feedthrough and no division.

One slave load resistor is drawn 2 % longer than its twin. The offset it gives at the operating point is regenerated within a few input cycles, and it is far smaller than the output swing.
