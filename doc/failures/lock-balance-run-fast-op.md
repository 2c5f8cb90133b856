# Balance run at fast without an operating point

With the pump's two-inverter switch drivers, the lock bench stopped at fast on its first balance
run (code -69): the transient's operating point failed dynamic and true gmin stepping and source
stepping, and its fallback ended with "timestep too small, trouble with node cp_en". Typical and
slow found their operating points on every settling-circuit run of the same commit.

`op` on the same deck converged in 12 s, and a 2 ns transient started from its node voltages as
nodesets found its operating point, while the same 2 ns transient without them failed as the
bench run had (development runs on the bench's deck). The transistor run met the same failure
at fast before and was mended the same way (failure note on the transistor run at fast).

Every settling-circuit run (trim walk, balance runs, settling run) now starts again from the
nodesets of its DC operating point when the transient's operating point fails. A run whose
operating point is found on the first try is unchanged. The nodesets only start Newton's
iterations; the transient still solves its own operating point.
