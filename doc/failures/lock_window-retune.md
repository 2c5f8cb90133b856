# Window edges off their rows with the PFD of the shared reset

With the PFD of the shared reset and its sense latches, both window capacitors at 7.2 fF (the
value set for an earlier PFD's sense edges) gave late edges of 16.4, 19.4 and 13.9 ps and early
edges of -20.1, -18.6 and -17.6 ps from the `lead` flip at typical, slow and fast (pfd bench,
`signoff sim ... --samples 0`, schematic). The late edge missed 18 ps at slow and the early edge
-18 ps at typical and slow, and the early edge sat 3.7 ps further out than the late one at
typical. The cause of that asymmetry was not isolated.

## Fix

The two capacitors are set apart, each with its matched dummy on the other input. The early
edge moved much more than in proportion to its capacitor: at 5.8 fF it read -13.6 ps at
typical against the -16.3 ps a proportional scaling gave. Three runs at each corner set them:

| late, early capacitor (fF) | late edge typical, slow, fast (ps) | early edge typical, slow, fast (ps) |
|---|---|---|
| 7.2, 7.2 | 16.4, 19.4, 13.9 | -20.1, -18.6, -17.6 |
| 6.5, 5.8 | 14.4, 16.4, 11.9 | -13.6, -16.6, -12.1 |
| 6.8, 6.0 | 14.4, 17.4, 11.9 | -14.6, -16.6, -12.1 |
| 6.9, 6.0 (kept) | 15.4, 17.4, 11.9 | -14.6, -16.6, -12.1 |

## Open

The late edge spreads 5.5 ps over the corners, and the bench reads edges on 1 ps steps, so it
cannot be put inside 12 to 18 ps at both slow and fast by its capacitor; the late edge at fast
(11.9 ps) stays in the pending list. The early edge at fast has 0.1 ps of margin.
