# Whole-loop run too slow for the planned schedule

The plan estimated 3 to 6 ms of CPU a time point for about 400 PSP devices. The first whole-loop
deck held about 510 MOS devices and took 3.3 Newton iterations a point at the 2.5 ps step limit,
about 13 ms a point (5 to 6 CPU seconds a nanosecond), and device evaluation was 88 % of it. The
plan's schedule (250 ns, 30 cycles, 100 cycles and the two `lead` checks) came to about 900 ns, or
80 to 90 minutes a corner.

The charge pump was cut from 77 to 41 devices, and the lock bench parts were shortened to 130 ns,
20 cycles, two times 8 cycles and 50 cycles. Part 3 starts from a vctrl preset at its predicted
settled value, so the type-I time constant of about 0.7 us no longer has to pass inside the run.
A corner still takes well over 30 minutes, so the two-run form of the specification must replace
this run once the behavioural model exists.
