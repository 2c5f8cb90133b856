# Transistor run miscounts fb in a loop that divides right

At fast the lock bench of commit 0fdcb85 (`signoff sim signoff/canlock.toml lock --corner fast`,
schematic) read `count_right = 0` with 32 tank cycles in every reference cycle. The run's own
`fb` and `fbq` edges, read from its table, came one a cycle and one every four cycles. `fb` sat
within 7 ps of the reference, moving from +0.3 ps to -1.5 ps between two cycles as the loop
settled.

## Cause

The bench counted `fb` edges between consecutive reference edges. In lock `fb` rises within
picoseconds of the reference, so an `fb` that leads by a picosecond falls into the previous
window, which then counts 2 (and the next 0). Counted that way on the fast run's table the ten
windows gave 1 1 1 1 2 1 1 1 1 1.

## Fix

Each window runs from half a cycle before a reference edge to half a cycle before the next, so
the `fb` edge of a cycle falls in the middle of its window whichever side of the reference it
is on. The settling run's count uses the same windows. Recounted offline from the saved tables
of the CI-like run of 0fdcb85, the fast transistor run gives 1 in all ten windows (1 1 1 1 2 1 1
1 1 1 before), and the typical and slow transistor runs and all three settling runs give 1 in
every window both ways. The CI-like run of f1d5569, with these windows in the
bench, gave `count_right = 1` at every corner.
