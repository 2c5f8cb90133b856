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

Not found. The PFD of the shared reset has more nodes that only a dynamic state or a weak keeper
defines (the arm and set-stack nodes, the sense latches with their weak feedback, the clear
pulse), and at fast, 1.26 V and -40 C, the design review's R48 already names such nodes as the
cause of missing operating points elsewhere.

## Open

Each such node of the PFD gets a DC path in the circuit (R48, crossings issue), and the bench
tries the transistor run's start with the PFD's state nodes held by `.ic` at their idle levels,
before this PFD lands.
