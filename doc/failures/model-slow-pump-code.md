# The pump table's rounding leaves the slow corner under 2 MHz

The model bench at slow found Kvco of 853 MHz/V where band 4 reaches 8.0 GHz (vco bench
curve, schematic). The pump code rule in the presets asks for 100 uA times 600 MHz/V over that
Kvco, which is 70 uA or 1.41 units of 50 uA, and rounds it to one unit (code 0). Code 0 gives
33.9 uA at slow on the pump, and the loop crosses over at 1.94 MHz against the 2 to 4 MHz row,
with 57 degrees of margin (`signoff sim` of the model bench at slow, schematic blocks, the kit's
filter in an .ac run). Typical (code 1, 3.23 MHz) and fast (code 1, 3.36 MHz) meet the row.

Cause: the pump codes step the current 2:1 near the nominal code, and 1.41 units is the
geometric midpoint between codes 0 and 1, so the rounding can land on either side of the window
with nothing to spare. Code 1 at slow would give about twice the loop gain, near 3.9 MHz by the
linear estimate, which also sits at the window's edge.

Fix: the model bench now takes the pump code from the logic's table, one code a band for every
corner, as a part that cannot tell its corner must (code 2 in band 3 and code 1 in band 4, from
the vco bench's Kvco at 8.0 GHz at typical). At slow band 4 then runs at code 1 (65.2 uA) and
crosses over at 3.34 MHz with 51.9 degrees of margin (`signoff sim` of the model bench at slow).
The lock bench still picks its pump code from the corner's own Kvco through the presets (code 0
at slow), and is to follow the table when its slow run is next redone.
