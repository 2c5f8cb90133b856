# Resistor-read window arbiters spread too far on mismatch

An earlier window design read each RC node with a transistor that cuts off against an rppd resistor (an NMOS with a 15.6 kohm pull-up, later a PMOS with a pull-down switched on by the input), ahead of a NAND mutex. The read level moves with the transistor's strength against a resistor current that follows the corner by only 10 %, which is why it tracked the corners far better than an inverter.

The read happens where the transistor's current falls to the resistor's, at a small overdrive and on an edge that the resistor itself slows, so a few millivolts of threshold mismatch give picoseconds. In development decks with 16 mismatch copies at typical (two seeds of the kit's mismatch models, schematic), three sizings gave the late edge less the flop's flip a sigma of 3.5 to 6.7 ps and the flip itself 3.1 to 7.3 ps.

Switching the pull-up from the node that carries the dummy capacitor also made the switch, not the delay, set the dummy side's timing, and the edges no longer followed the delay over the corners.

## Fix

The resistor readers were dropped. Each arbiter is now a NAND mutex on buffered inputs, as in the sign flop, and the corner tracking comes from the delay resistor's heads (see the failure note on the window delay and the corners).
