# Balance code from the pfd bench did not balance the loop

The pfd bench found balance code -43 at typical, with vctrl held where band 4 runs at 8.0 GHz,
which puts the pump's balance point 0.16 ps after the `lead` flip. In the settling run with that
code, the pump balanced at 8.9 ps while `lead` changed between 28.3 and 31.2 ps, about 21 ps
(47 codes) apart. The bench drives both PFD inputs through equal inverter stages, while in the
loop `ref_out` comes from the shaper and `fb` from the divider, and the pump's balance point
moves with those edges far more than the flop's decision point does.

The lock bench first ran the logic's binary search itself, on a line through the trim run's
charge slope and the trim's unit current, which gave code -90 at typical. A balance run at that
code read 31.0 ps, still 1.3 ps past the flop's decision point, because the pump's slope near its
balance is a third of the trim run's. The bench now sets the code from balance runs in the loop:
each moves the code by the pump's net charge a cycle over the trim's unit charge, and at typical
the runs went from -90 to -83 to -81, where the charge was -0.017 fC a cycle against a unit of
0.079 fC. The pfd bench's search stays as the block's own figure.
