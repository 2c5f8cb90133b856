# Net pump charge barely moves near the untrimmed balance point

With the PFD driving the real pump, the net charge a cycle rises with the phase error by only 0.054 fC/ps at typical, 0.038 at slow and 0.060 at fast over a few picoseconds around 8 ps, against 0.1 to 0.36 fC/ps elsewhere on the staircase (pfd bench, schematic, trim at code 0). That is where the untrimmed pump balances (9.1, 12.2 and 9.1 ps). A short run held at code -45 at typical shows 0.19 fC/ps around its own balance point near 29 ps, so the dip belongs to the phase error and not to the balance. The 20 nA trim unit therefore moves the balance point by up to 1.45 ps at typical, 1.51 ps at slow and 1.96 ps at fast near code 0. On the ten mismatch samples at typical the largest step reaches 1.05 to 15.9 ps on seven of them, and on sample 2 the charge stays flat within 1e-5 fC from 19 to 24 ps. At the codes the search ends on, the step is 0.26 to 0.75 ps on every corner and sample.

The PFD's outputs are the likely cause. With the pump's gate loads and the top level's input wires, `up` reaches half supply 17 to 34 ps after `dn` at zero phase error and peaks at 78 % of the supply, so near 8 ps both switch drivers see short, partial pulses. The same skew makes `lead` flip at 21 to 40 ps. Feeding the down switch driver from `dn` through a local inverter, with loads equal to the nand on `up`, put 8 fC a cycle of extra down charge in a short typical run, so the drivers need retuning together with the PFD's output stages. Not fixed yet.

## With the PFD of the shared reset

The PFD now resets both sides from one pair of delayed inverters, so its outputs are full at zero
phase error (0.96 of the supply) and the dip is gone. The slope now peaks at balance instead. On
the pfd bench (`signoff sim` at each corner, schematic, pump code 1) the local slope at the found
code is 0.238, 0.146 and 0.362 fC/ps at typical, slow and fast, 2.37, 2.24 and 2.38 times the
measured Icp of 100.5, 65.2 and 152.3 µA. Over 30 ps each side of the balance point the local
slope runs from 0.52 to 1.44 times its mean at typical (0.46 to 1.52 at slow, 0.62 to 1.45 at
fast).

The PFD's pulses are 50 to 95 ps long at zero error. The width difference of up and dn moves
about 1.3 ps for each picosecond of phase error, and the later pulse also grows in height as
its width grows, so the pump's nand and nor drivers pass a charge that follows the height and
width of the later pulse as well as the width difference. The pump's drivers are redone in the
next part of the issue (two inverters from each PFD output to its switch); this part does not
change them.

The slower PFD tried before it in development runs, with 223 ps of overlap at typical, gave a
near-straight net charge of 0.107 to 0.132 fC/ps over ±40 ps at typical (development bench,
1 to 5 ps steps). A bisection bench built on another branch (`pfd-bench`) read the PFD with a
two-PMOS reset stack (overlap 141.9, 199.6 and 100.0 ps) at 1.01, 1.06 and 1.09 of Icp, with
local slopes of 0.93 to 1.09 of the mean, but from a ±30 ps staircase in 7.5 ps steps, which
would smooth a narrow peak. Long, full pulses keep the charge near Icp, while the 100 ps limit on
the overlap at slow calls for short ones, so the pump's drivers must follow short pulses.

## Drivers tried for the pump part

Development runs at typical (a PFD and pump deck of the pfd bench's drive and loads, one cycle a
phase error, 2 ps step limit, schematic; not a committed bench) tried two driver forms for the
pump's part of this issue, with `cp_en` moved onto the current sources:

- two inverters from each PFD output to its switch (`up_b` to the up switch, `up` to its dump,
  `dn` to the down switch, `dn_b` to its dump): the pulses at the switches' gates no longer reach
  the rails (the up switch's gate falls only to 0.45 V at zero error), the net charge at zero error
  is -5.1 fC, and the slope about the balance point near +19 ps is 0.33 fC/ps, 3.4 times Icp;
- the switches' gates straight on the PFD outputs, all four switches 6 um: -1.2 fC at zero error
  and 0.28 fC/ps about the balance point near +4 ps, 2.9 times Icp. The up switch passes 0.04 fC
  for a 60 ps `up` pulse and 8.9 fC for a 105 ps one, 0.20 fC per picosecond of width.

The same pump fed with ideal pulses with 30 ps edges passes 0.11 to 0.13 fC per picosecond of
width on the up side and 0.10 to 0.12 on the down side from 40 to 160 ps. So the pump itself is
within about 1.1 to 1.3 of Icp, and the gain comes from the shape of the PFD's short pulses: a
pulse of 60 to 100 ps in this kit (an FO1 inverter is about 30 ps) is still rising when the reset
arrives, so the part of it that turns a switch on grows faster than its width at half supply.
Neither driver form is kept; the pump part needs pulses that are square at the switches within
the 100 ps overlap at slow.

## Reset from the outputs, and why short pulses stay partial

A third set of development runs at typical (the pfd bench's deck with the PFD, pump, sign flop and
window, nine phase errors from -30 to +30 ps, schematic; not a committed bench) took the reset
stacks' gates from `up` and `dn` instead of from the two reset inverters, so that the reset cannot
start before the later output is high:

| run | output branch from the state node | overlap (ps) | net charge slope over Icp, -30 to +30 ps |
|---|---|---|---|
| base | the branch of `cells/pfd.sp` (reset from the inverters) | 69.1 | 1.04 to 2.67 |
| r2 | two inverters, 3.2/1.6 and 12/6 um | 107.4 | 1.53 to 2.01 |
| r3 | two inverters, 1.6/0.8 and 8/4 um, 5 um set stack, 2.5 um reset stack | 144.4 | 1.40 to 1.76 |
| r5 | four inverters, 0.6/0.3 to 7/3.5 um, 2 um reset stack | 200.8 | 1.09 to 1.20 |

In r3 both state nodes fall together (within 0.1 ps), and their width difference moves 1.0 ps per
picosecond of phase error, but `up` and `dn` fall up to 10 ps apart, in an order that follows the
sign of the error: the side that set first has its middle node fully low when the reset comes and
rises from there later than the side that set last, whose middle node is still falling. So the
outputs' width difference moves about 1.4 ps per picosecond. Only a chain whose every node settles
well within the pulse (r5) gives a charge near Icp, and its overlap is twice the limit.

An inverter of 8/4 um driving one four times its width takes 63 ps at typical and 88 ps at
slow in this kit (a development run of a chain with the cells' junction areas). A reset loop and an
output branch of two stages each are then already near 100 ps at slow, so a PFD within the 100 ps
overlap row gives pulses that are still moving when the reset comes, and the charge gain rows and
the overlap row pull against each other. None of these runs is kept.
