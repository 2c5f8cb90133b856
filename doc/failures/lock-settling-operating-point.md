# Settling run loses its operating point when its presets move

With the filter preset 0.37 mV lower (the start that makes up for the pump's enable kick), the
settling run at typical failed gmin and source stepping as before, and ngspice's transient
operating point then stopped with "timestep too small" at `ref_in`, so the run gave no result.
The same deck with the old preset had found its operating point by that transient. A trim deck
with a 1 Gohm leak instead of 1 Tohm failed the same way at typical and fast.

Cause: the default transient operating point (10 us in 100 ns steps) is fragile in the settling
circuit; whether it ends depends on small changes of the presets. Bounding it to 2 ns gave a
state in which the bias had not started (see the note on the transistor run's hang at slow).

Fix: the operating point is found at the presets where ngspice found it in every earlier run (the
held state of the trim run), and the 1 S hold that keeps them pulls the filter nodes to the
run's own start in the first picosecond and lets go at 1 ns, long before the pump is enabled.
The settling run's phase also starts from the held state's prediction: the pulses set the phase
within its 32 held cycles, so only the filter's start matters.
