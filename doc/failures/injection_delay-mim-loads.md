# MIM loads fail the corner ratio

The first load element planned for the delay line was a cap_cmim behind an NMOS switch. On a four-inverter test chain, a fixed 13.5 fF MIM load on one node added 57.8 ps at slow and 23.0 ps at fast, a ratio of 2.51, above the 2.5 limit for the slow-to-fast step ratio before any switch resistance or bit error is added. The MIM capacitance follows the corner in the wrong direction (10 % more at slow, 10 % less at fast) on top of the weaker drive.

The loads are now NMOS gates switched by their source and drain, whose oxide capacitance moves against the drive. The same test chain gave a ratio of 1.70 with them.
