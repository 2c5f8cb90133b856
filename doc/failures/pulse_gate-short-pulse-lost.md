# Injection pulse lost in the driver

The first pulse gate formed the pulse on a NAND of `in` and a delayed, inverted copy of it, and drove `inj` through one large inverter. The kit's fanout-of-4 inverter delay is about 46 ps at typical, so every stage between the NAND and the 45 fF load had edges of 30 ps to 40 ps. A NAND pulse short enough for a 62 ps limit at slow did not reach half swing at `inj`, and one wide enough to reach full swing came out 150 ps wide at typical.

The pulse is now formed only at `inj`, by a NOR whose inputs are two tapered chains that carry edges (start falls after `in` rises, stop rises one stage later). No stage passes a short pulse, and on the delay bench at slow the pulse at 45 fF reaches 97 % of the supply with a half-swing width of 56.5 ps.
