# Loop operating point fails at slow

The lock bench starts the oscillator with an initial condition that holds the two tank nodes
0.4 V apart (0.75 V and 0.35 V) through the operating point. The coil joins them through a few
ohms, so the operating point carries over 100 mA around the tank. At typical and fast dynamic gmin
stepping still converges, and the released current is a strong start. At slow (ss, 1.14 V, 125 C)
gmin stepping and source stepping both fail, and ngspice falls back to a transient operating
point that had not finished after 44 CPU minutes in CI's run, so the slow corner gives no figures.

In a short test of the same slow deck, a preset 0.2 V apart (0.65 V and 0.45 V, as the vco and
divider benches use) converged through source stepping, and 3 ns of the transient took 28 s. The
lock bench keeps the 0.4 V preset for now, because every typical and fast figure above comes from
it; the change goes in with the next whole-loop runs.
