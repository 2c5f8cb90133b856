# Charge pump leakage with cp_en low

The first pump turned off by pulling the source gates to the rails and left the steering switches under PFD control. With up or dn high, the drain junctions of the sources (about 160 um of PMOS drain on the up side) leaked through the closed switch into vctrl: 23 nA at typical and 21 nA at slow (125 C) on the cp bench, against a limit of 2 nA.

The switch drivers are now gated with cp_en, so both output switches open and both dump switches close when the pump is off. The dump buffer holds the source drains at vctrl, so the open switches see almost no drain-source voltage. The preset switch lost its PMOS half, whose junction alone leaked 0.5 nA at slow. What is left is mainly the drain junction of the 12 um up switch, 0.98 nA at slow.
