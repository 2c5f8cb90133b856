# PFD outputs too weak for the charge pump

The pfd bench first loaded each of up, up_b, dn and dn_b with 3 fF. The charge pump's switch drivers present much more (gate widths of 4 um on up, 5 um on up_b, 2 um on dn and 3 um on dn_b), plus 3 fF of wire on up and dn. With these loads the up pulse reached only 78 % of the supply at typical, and up_b never crossed half the supply, so the up switch would not have turned on.

The bench now loads every output with transistor gates of the pump's driver widths. The output inverters were widened (4/2 um on up, 2/1 um on up_b, 2/1 um on dn), the buffer before them to 1.6/0.8 um, and the set stack to 1 um, so that both pulses reach at least 86 % of the supply at typical.

The up and dn paths are no longer matched, because the pump loads up about twice as heavily as dn. At typical up crosses half the supply about 11 ps after dn at zero phase error, which shifts the sign flop and the lock window thresholds by about 2.5 ps of phase error.

## Complementary outputs and reset overlap

With up_b and dn_b taken from the flag node through an always-on transmission gate and one inverter, in place of an inverter after up, up_b falls within 6 to 8 ps of the up rise at typical and slow in a short schematic run. The extra gate load on the flag node lengthens the reset loop, and widening the reset stack, the clear PMOS and the flag inverter to win it back shortens the flag pulse below what the two output stages can follow. With reset_r and clr at 1.6 and 2.6 um the overlap fell to 62 ps at slow, but up and dn reached only 71 % of the supply. At 1.3 and 2.2 um the overlap is 92 ps at slow with 87 % swing. The up and dn delays then still differ by 2.5 to 4 ps, and this difference depends on the width of the flag pulse as well as on the output sizes. These output stages are not yet in cells/pfd.sp.
