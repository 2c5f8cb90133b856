# Balance trim sinks follow their drain voltage

The first balance trim mirrored its reference straight from a diode of 12 um long sinks into the sum node, with no cascode. In this kit such a device still changes its current by 17 % as its drain moves from 0.3 V to 0.9 V at 20 nA. The diode sat at 0.21 V and the sinks at vctrl, so on the schematic at typical (scratch deck of the pump and bias, vctrl held at 0.6 V) the unit came out at 22.4 nA instead of 20.2 nA, and code 0 sank 357 nA (16 units) net.

Each weight now has a cascode at the density of a cascode diode stacked on the reference diode, so every sink sits at the diode's own drain voltage. The unit is 20.07 nA and code 0 is within about one unit of zero in the same deck.
