# CI over its time-out

`.ci/run` on a clean clone of the commit that added the model and logic benches took 6086 s on
8 cores here, and on the machine that records CI it did not finish within its 7200 s. The lock
bench is the longest chain: about 66 minutes of wall time at a corner when its three corners run
side by side with little else (the `signoff sim` run of the typical corner in this stop: blocks
8 minutes, trim run 7, three balance runs 10, settling run 25.5, transistor run 15), but 80 to 85
minutes inside `signoff run`, where the model bench (three corners, three ngspice processes each),
the block benches and their mismatch samples share the cores with it for its first half. The
planted faults then add about 15 minutes after the rows.

`signoff run` starts at most as many runs as it is given cores, in the order of the rows, and 22
runs of the vco, delay, pulse and cp rows (the cp bench's ten mismatch samples among them) come
before the lock bench's: in a CI run of this stop on 8 cores the lock runs started 620 s in.

Fix: the Makefile gives `signoff run -j 26`, so every run up to the lock bench's starts at once,
and every command bench but the lock bench runs at nice 10 (with 120 minutes where the default is
30, since they start together and yield: in the first such CI run each had 0.15 to 0.2 of a
core for the first half hour), so the lock runs keep their cores and the shorter
benches share what is left. In the CI run with nice 10 alone, the lock runs took 24 to 32 minutes
to reach their settling runs, against 25 minutes for the `signoff sim` run of the typical corner.

Result: `.ci/run` on a clean clone of the commit with both settings took 5534 s (rows 4917 s,
faults 590 s), against 6086 s before. The lock runs started 27 s in but still took 75 to 81
minutes, and 80 to 85 CPU minutes a corner against 73 to 78 before: with about 28 processes on 8
cores for the first hour, each ran slower in CPU time, the lock runs too, though they kept their
cores. The other benches were all done 60 minutes in. The gain is about 9 %; the cost of the
lock bench itself is what holds CI over its aim. The lock bench's runs and schedule are unchanged
by this fix (this stop changed only its pump code at slow); the tries to make its settling runs
cheaper are in the note on the settling run's step, and CI stays well over the 30 minutes it
aims at until that cost falls.
