# PFD reset loop too slow

The first PFD reset both sides from a NOR of the two dynamic set nodes. The NOR's series PMOS pull-up, loaded by both disarm stages, took 80 ps alone at typical, and the overlap of up and dn came to 160 ps at typical. An inverter of this kit at fanout one takes about 27 ps at typical and 38 ps at slow, so a reset loop of three loaded stages cannot stay under 100 ps at slow.

The reset now discharges each side's arm node through a two-NMOS stack driven by light internal copies of up and dn, and the outputs hang on a separate buffer chain outside the loop. On the schematic this gives about 73 ps at typical, 102 ps at slow and 53 ps at fast, with the up and dn pulses reaching about 92 % of the supply at zero phase error. The slow corner still misses the 100 ps limit by about 2 ps.

With the pump's real gate loads and the wider output stage the overlap is 73.5 ps at typical and 52.7 ps at fast. The slow figure is not known, because the pfd bench stops at slow on the lock window.

## Two inverters in the reset

The design review asked for at least two inverters of delay in the reset, so that both outputs
reach the rail at zero phase error, with the overlap still at most 100 ps at slow. Three forms
were tried on a development bench (the PFD driving the real pump and bias, the sign flop and the
window, `signoff sim` at each corner, schematic):

- A nand of the two state nodes and three inverters into the arm nodes: 223 ps of overlap at
  typical. The dynamic arm node also sagged to 0.78 V by coupling from the falling set node, which
  slowed the set.
- A nor of the set nodes and two inverters: 150 ps at typical and 215 ps at slow.
- A two-PMOS reset stack on the set node, driven from two inverters: 141 ps at typical and 198 ps
  at slow. The series PMOS pull-up was the slowest stage of the loop.

The PFD now sets an active-high state node through a PMOS stack from an input inverter, and
resets it through an NMOS stack driven by two inverters. Each inverter in the loop is skewed, so
only the edge that resets is strong and the input load stays light, and the output buffer hangs
off the state node outside the loop. The overlap is 69.0, 95.0 and 50.9 ps at typical, slow and
fast, with both outputs above 0.95 of the supply (development runs; the pfd bench's figures are
in the datasheet).

Each side first had its own reset stack, with its own second inverter nearest the state node.
The side that set last then reset later than the other, so near balance the width difference of
up and dn moved 1.7 ps for each picosecond of phase error and the net charge rose 0.35 fC/ps,
against 0.12 fC/ps away from balance. Each side's stack is now built in both orders, which cut
the width difference to about 1.3 ps per picosecond. The charge slope still peaks near balance
(failure note on the pump's net charge gain).
