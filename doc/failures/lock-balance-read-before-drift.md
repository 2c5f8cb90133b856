# Balance runs read the pump's charge before it had drifted

With the filter sized for the detector's gain (73 pF and 3.9 pF), the settling run at typical
needed six 100 ns checks, and at slow it did not settle in six. Its cycle means showed the pump's
net charge a cycle sitting near -0.13 fC at typical and -0.28 fC at slow for hundreds of
nanoseconds, while the balance runs had kept codes whose charge read near zero.

The balance runs held the pump for 8 cycles, ran it for 12 and read the last 6. Scratch runs of
the same balance deck with the pump on for 40 cycles, from the lock bench's own presets at code
-81 (typical), -120 (slow) and -59 (fast), show that the net charge at a nearly held offset keeps
falling long after the enable's kick has died:

| corner | charge a cycle, cycles 7 to 12 (fC) | cycles 35 to 40 (fC) | fb offset at those reads (ps) |
|---|---|---|---|
| typical | 0.014 | -0.115 | 7.08, 7.38 |
| slow | -0.006 | -0.230 | 10.33, 11.27 |
| fast | 0.001 | -0.127 | 7.57, 7.72 |

The charge falls while fb's offset rises, which by itself would raise it, so it is the pump
that drifts. In the settling run at typical the same fall follows the enable, from 0.07 to
-0.14 fC a cycle over the first 220 ns, so the loop then settled two to six balance units away from the kept code and
its slow type-I mode carried that for microseconds.

Fix: one balance run, held for 8 cycles and run for 40, at the code that the trim run's search
gives. The charge over its last 6 cycles over the trim's unit charge gives the kept code, and the
settling run starts where fb sits at that read, moved by the charge left at the kept code over
the trim run's slope. From the same presets the typical settling run then moved 0.187, 0.087,
0.068 and 0.037 ps and settled at its fourth check (399 ns after the enable), against 0.111, 0.105, 0.079, 0.055,
0.062 and 0.040 ps before, and fast settled at its second check (0.007 ps) instead of its first
(0.026 ps, while its phase turned). Slow moved 0.71, 0.55 and 0.37 ps and is no better. A hold of
16 cycles in place of 32 left 1.44 ps to move in the first check at typical, and a start at the
held control voltage with the new code 0.28 ps, so neither was kept. One 48-cycle run also costs
less than the three 20-cycle runs of the old search.

The drift itself was not traced to a node of the pump in these runs.
