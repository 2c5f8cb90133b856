# Arbiters on the sense outputs load them into slow edges

The first NAND-mutex design put the mutex inputs straight on `up_s` and `dn_s`. Its input PMOS was 8 um wide, because that lifted the NAND threshold and tracked the corners best in the development decks, and each sense output also carried one window capacitor directly and two more mutex inputs behind the delay resistors. On the development bench of the two cells, with the sense outputs driven by the phase detector's two-inverter buffer sizes (cells of an earlier unlanded commit, schematic), `up_s` took 350 ps from 10 to 90 % at typical and 460 ps at slow, and crossed half supply at only 3.5 mV/ps at typical.

The corners held (late edges 14.16, 16.83 and 12.40 ps at typical, slow and fast, flop offset within 0.15 ps), but on 10 fixed-seed mismatch samples at typical the spread was several times the window's margin. The flop's flip left the bench's ±10 ps bracket on 3 samples, and on the other 7 the flop offset was -3.2 to 6.0 ps, the late edge 2.5 to 22.0 ps and the early edge -22.4 to -7.8 ps. A device's threshold sigma of about 10 mV on a 3.5 mV/ps edge is about 3 ps, and the cross-coupled pair regenerates on the same slow edge.

## Fix

Every arbiter input now has a light first inverter and a stronger second one, so each sense output carries two small inverters and the mutex decides on an edge of about 40 ps. The mutex's input PMOS is 1 um, and the corner tracking comes from the delay resistor instead (see the failure note on the window delay and the corners).
