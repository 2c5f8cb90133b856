# Bias reference amplifier offset

The first bias cell forced a quarter of the supply across its resistors with a PMOS-input pair. With the input at 0.3 V and the amplifier output at the pass gate near 0.6 V, the output-side input device sat at the edge of triode and the loop settled 11 mV above its reference at typical (12 mV at slow, 14 mV at fast), about 4 % of the current.

The reference is now half the supply (vmid) on an NMOS pair with PMOS mirror loads. Both load drains then sit near the pass gate voltage, and the error is 1 mV to 9 mV over the corners on the schematic.
