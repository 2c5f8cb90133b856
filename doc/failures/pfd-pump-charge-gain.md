# Net pump charge barely moves near the untrimmed balance point

With the PFD driving the real pump, the net charge a cycle rises with the phase error by only 0.054 fC/ps at typical, 0.038 at slow and 0.060 at fast over a few picoseconds around 8 ps, against 0.1 to 0.36 fC/ps elsewhere on the staircase (pfd bench, schematic, trim at code 0). That is where the untrimmed pump balances (9.1, 12.2 and 9.1 ps). A short run held at code -45 at typical shows 0.19 fC/ps around its own balance point near 29 ps, so the dip belongs to the phase error and not to the balance. The 20 nA trim unit therefore moves the balance point by up to 1.45 ps at typical, 1.51 ps at slow and 1.96 ps at fast near code 0. On the ten mismatch samples at typical the largest step reaches 1.05 to 15.9 ps on seven of them, and on sample 2 the charge stays flat within 1e-5 fC from 19 to 24 ps. At the codes the search ends on, the step is 0.26 to 0.75 ps on every corner and sample.

The PFD's outputs are the likely cause. With the pump's gate loads and the top level's input wires, `up` reaches half supply 17 to 34 ps after `dn` at zero phase error and peaks at 78 % of the supply, so near 8 ps both switch drivers see short, partial pulses. The same skew makes `lead` flip at 21 to 40 ps. Feeding the down switch driver from `dn` through a local inverter, with loads equal to the nand on `up`, put 8 fC a cycle of extra down charge in a short typical run, so the drivers need retuning together with the PFD's output stages. Not fixed yet.
