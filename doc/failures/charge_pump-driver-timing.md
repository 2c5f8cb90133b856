# Pump charge from the switch drivers' timing

The cp bench gives a net charge of 0.42 fC at typical, 0.70 fC at slow and 1.09 fC at fast with
equal 100 ps up and dn pulses and the balance trim at code 0, against 0.15 fC. We first took this
for switch charge injection and meant to add dummy switches. Development runs of the cp bench's
own decks at 0.4 V showed -0.02 fC at typical, +0.32 fC at slow and -1.09 fC at fast. A charge
that changes sign between slow and fast is timing, not injection. The up switch turns on through
the pull-down of a NAND and the down switch through a NOR, so their effective pulse widths move
in opposite directions when the PMOS to NMOS strength ratio changes with the corner.

The trim adds a second part. With the pump idle and code 0, its uncascoded source draws 20 to
27 nA from vctrl at 0.6 V and 42 to 78 nA at 0.8 V over the corners, about -0.2 fC over a cycle,
which at typical hides part of the positive switch charge.

## Tried, not kept

- The pump taking `up_b` and `dn` through matched two-stage drivers. It changed the PFD's output
  loads, moved the flip point from 28 to about 5 ps, and the pfd bench then stopped at typical
  and on every sample (`lead` did not change over its search window).
- Three-stage drivers behind the NAND and the NOR, leaving the PFD's load as it was: -4.0 fC at
  typical (cp bench, 0.4 V), and -1.9, -0.02 and -3.7 fC at typical, slow and fast with stronger
  output inverters in a development deck.

## Open

Drivers whose edges match over corners (the same gate type on both sides, taking `up_b` and `dn`
once the PFD's sense outputs keep the pump's loads away from the sign flop), and a cascoded trim
source.
