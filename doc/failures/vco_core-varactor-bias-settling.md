# Slow varactor bias skewed the tuning readings

With 24 kohm of gate bias and 0.7 pF on each varactor gate, the bias settles in about 20 ns. A 20 ns vctrl ramp read the tuning curve about 50 MHz low, and points that each started from a fresh operating point read about 20 MHz high, because the gate bias had not yet recovered from the start of the oscillation. The same lag slowed the recovery of the oscillator after every injection pulse.

The bias resistance is now 3.7 kohm (settling near 3 ns), and the vco bench ramps each band up and down again and averages the two readings, which cancels the remaining lag to first order.
