# Window delay does not track the corners

The window edge is an rppd and cap_cmim delay read at the mutex's threshold. The kit's rppd sheet resistance and cap_cmim area capacitance each move 10 % with their corners, and the slow corner takes both at their high end. With the body's temperature coefficient (170 ppm/K), a long resistor's RC product is 1.235 times typical at slow and 0.80 times at fast, a ratio of 1.54 against the 1.5 that the 12 to 18 ps rows allow.

The transistors add to this. We ran eight buffered arbiters side by side in one development deck at each corner (sense edges from the bench's two-inverter drivers, schematic). With a 2.7 kohm rppd of one piece and strong second buffer stages the late edge was 1.27 times typical at slow and 0.77 times at fast. A weaker second stage, which leaves a slower edge into the delay, gave 1.24 and 0.81, and moving the mutex threshold with its input device ratio changed neither.

Earlier readers (inverters on the RC node, then transistors that cut off against an rppd pull-up) were tried in development decks that were not kept. The inverters tracked no better than the RC product, and the resistor readers tracked well but spread too far on mismatch (see the failure note on the resistor-read window arbiters).

## Fix

The delay resistor is five rppd segments of minimum size (0.5 um by 0.5 um) in series. About a third of each segment is its head resistance, which the kit gives no process corner and a temperature coefficient of -950 ppm/K. At slow (125 C) the heads fall by about 9 % and at fast (-40 C) they rise by about 6 %, so the resistor moves 1.05 and 0.95 times typical in place of 1.12 and 0.89.

On the development bench of the two cells (`signoff sim` at each corner, schematic) the buffered arbiters with this resistor gave late edges of 15.65, 18.43 and 12.76 ps at typical, slow and fast with a 7.5 fF capacitor, 1.18 and 0.815 times typical. With the capacitor trimmed to 7.2 fF (the committed cells) the late edges are 14.91, 17.33 and 12.23 ps and the early edges -14.92, -17.61 and -12.23 ps.

## Open

The margins are 0.4 ps at slow and 0.2 ps at fast, so any change to the input stages or the mutex must be checked at all three corners. The crossings of the corners (slow process when cold, fast process when hot) lose the head's help and have not been run.
