# Settling run does not settle within its checks

With the balance code set in the loop (-81 at typical), the settling run starts from the trim
run's held state with a 20 ps phase error, holds the pump for 32 cycles, then runs both loops
and checks every 100 ns whether the static error moved less than 0.05 ps. At typical it moved
0.38, 0.25 and 0.13 ps over its three checks. Run on with more checks from a start 0.04 mV
higher, it moved 0.36, 0.25, 0.14, 0.077, 0.069, 0.059, 0.064 and 0.032 ps, so it settled at
the eighth check, 928 ns after the pump was enabled and about 47 CPU minutes in.
A start 1 mV higher, from the balance point that the trim run's charge slope gives, moved 0.26,
0.38 and 0.22 ps. An earlier run at code -90 from a start 3.4 mV low slipped by one lock point
(62.5 ps) in its first 100 ns and then moved 3.0, 0.73, 0.64 ... 0.17 ps over eleven checks,
falling by about 0.86 a check: a time constant near 0.7 us.

Cause: near its balance the pump's net charge moves by about 0.06 fC a cycle for each
picosecond of fb offset, a third of the slope in the trim run (0.18 fC/ps at 19 to 27 ps), so
the type-I loop with injection on settles on about 1 us, and a start 1 ps from the settled error
moves about 0.1 ps in each 100 ns. Enabling the pump also puts about 3 fC into the filter in its
first cycle. The bench's start is not yet within the 0.5 ps that one check needs, and the run is
sized to three checks (about 20 CPU minutes) so that it reports the miss instead of running for
the better part of an hour.

Fixed in part: most of the fast part was the kick of the pump's enable (see the note on it). With
the settling run's start lowered by the kick and placed where the balance run's net charge over
the pump's slope near balance puts the settled state, the typical settling run of CI's lock
bench moved 0.59, 0.18, 0.097 and 0.032 ps and passed at its fourth check, 399 ns after the
enable; the run now has four checks. At slow (1.36 ps at the fourth check) and fast (0.052 ps) it still does not pass. Raising
the loop's gain near balance in the pump and PFD, or a pump whose enable moves no charge, remain.
