# Sign flop arbiter does not resolve small phase errors

The first sign flop was a cross-coupled NAND arbiter on up and dn followed by a latch. It could only decide while up and dn overlapped, and that overlap lasts about three gate delays (about 75 ps at typical). In this kit an inverter takes 25 to 35 ps with the slow up and dn edges, so the arbiter, its filter and the latch had no time left for a near tie. On the pfd bench at typical, lead and both window samplers kept their preset values for phase errors of at least 8 ps.

A sense-amplifier flip-flop clocked by dn was tried next and failed for the same reason. Its input buffers and the regeneration used up the whole overlap, and the NAND latch behind it never flipped.

## Fix

Each input now sets its own edge latch, a request node that one NMOS discharges on the rising edge and a weak keeper then holds low. The two requests feed a NOR mutex, so the mutex keeps its inputs after the phase detector has reset and has well over 100 ps to resolve. A NOR of the two inputs, followed by an inverter with a long, narrow pull-down, clears both requests some 150 ps after both inputs have fallen and releases the clear within two gate delays of the next rising edge. The grants set a ratioed latch that holds lead for the rest of the cycle.

The clear is released only after the rising edges have arrived, so both request devices fight the clear for a short time. The fight is the same on both sides and slows both requests alike, which keeps the order of the edges.

The lock window uses two copies of this sampler behind a fast and a slow buffer chain on each input.

## Open

At slow the pfd bench stops because late is not at a logic level at the end of a 1 ns test cycle. The clear delay or the ratioed latch is the likely cause and has not been looked into. At typical and fast the flip points sit 2.6 to 3 ps from zero, and lead is wrong for 8 (typical) and 9 (fast) of the staircase steps of 1 ps or more. Both follow from the 8 to 11 ps skew between up and dn that the unequal pump loads cause, and from about 1 to 2 ps of hysteresis. The window thresholds (4.5 ps late, 6.5 to 8.5 ps early) are also shifted by that skew and are too narrow, because the slow buffer chain adds only about 6 ps.
