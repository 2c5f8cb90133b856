# Transistor run off its balance with the shared-reset PFD

With the PFD of the shared reset on the present pulse gate, the lock bench at typical
(`signoff sim signoff/canlock.toml lock --corner typical`, schematic) settled its settling run
7.1 ps from the pulse, but the transistor run missed `lock_typical`: static error 32.1 ps (tank
-6.7 ps, pump -25.4 ps), correction judged wrong (the tank's move grew from 0.30 ps in the first
cycle to 0.52 ps in the fourth), the pump putting 3.05 fC a cycle into the filter, and `fb` 6.8 ps
later than in the settling run. An earlier run of the same PFD on the replica-rail pulse gate of
another branch read 33.1 ps in the same way.

Two causes were found in the bench:

- The chain delay to `fb` was fitted with only a 4 fF wire on `fb` (design review R31). This
  PFD's input inverter and the clear chain's dummy load `fb` more than the first PFD did, so `fb`
  came later in the transistor run than in the settling run, and the pump, whose slope is now
  0.24 fC/ps, answered that offset with about 3 fC a cycle.
- The pump's net charge a cycle was turned into time by dividing by Icp. The specification's
  form divides by g, the pump's slope at the balance point, which with this PFD is 2.4 times Icp
  at typical, so the settled point was put 2.4 times too far from the tank's offset.

## Fix

The chain run that gives the loop's timing (`divider.loop_timing`) carries the PFD on `fb` and
`ref_out` with the top level's wires on its outputs, and the transistor run divides the pump's
charge by the pfd bench's local slope at the balance code. The same run then read locked 1,
static error 4.03 ps (tank -0.49 ps, pump -3.53 ps), spur -54.9 dBc, fit error 1.75 ps and the
correction right. The slow and fast corners of this PFD have not been run outside CI.
