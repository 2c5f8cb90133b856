# Transistor run at fast finds no operating point with the shared-reset PFD

In the CI-like run of commit 76c340f (`../shared/tools/ci-like pfd-part1`, started 12:42), the
lock bench at fast ran its balance and settling runs, then its transistor run failed to start.
The first start (filter free, 1 Gohm leak) failed every stepping of the operating point (dynamic
gmin, true gmin, source stepping). The second start (filter held, 1 Tohm leak) failed the same
steppings and then sat in ngspice's transient operating point from 13:33 for the whole of the
bench's 3600 s limit on one ngspice run. With the previous PFD the second start converged at
fast. Typical (locked, 4.03 ps) and slow (not locked, 21.6 ps, as listed) finished in the same
run.

## Cause

The decks of that run, rerun by hand with ngspice at fast: the transient's operating point of
the second start failed source stepping again, but `op` on the same circuit, with the same
start and leak, converged by source stepping in 13 s (the first start's `op` failed, as its
transient did, in 2.5 minutes). The circuit has a DC solution; ngspice's steppings for the
transient's operating point do not reach it at fast, and the shared-reset PFD, with more nodes
held only by a state or a weak keeper, made the last working start fail too. At the solution
the PFD sits with its reference side set (`ref_out` high, `fb` low), a state of the latch that
the steppings must find by chance.

## Fix

The lock bench runs `op` on each start's circuit first and gives its node voltages to the
transient as `.nodeset` lines (`dc_nodesets` in the lock bench). With them the transient's
operating point of the same deck converged in 3 s. The nodesets only start ngspice's
iterations: the transient still solves its own operating point. Where `op` fails the start goes
on without nodesets, as before, and the bench prints how many it used (`t_start_nodesets`).
