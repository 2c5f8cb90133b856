# PFD reset loop too slow

The first PFD reset both sides from a NOR of the two dynamic set nodes. The NOR's series PMOS pull-up, loaded by both disarm stages, took 80 ps alone at typical, and the overlap of up and dn came to 160 ps at typical. An inverter of this kit at fanout one takes about 27 ps at typical and 38 ps at slow, so a reset loop of three loaded stages cannot stay under 100 ps at slow.

The reset now discharges each side's arm node through a two-NMOS stack driven by light internal copies of up and dn, and the outputs hang on a separate buffer chain outside the loop. On the schematic this gives about 73 ps at typical, 102 ps at slow and 53 ps at fast, with the up and dn pulses reaching about 92 % of the supply at zero phase error. The slow corner still misses the 100 ps limit by about 2 ps.

With the pump's real gate loads and the wider output stage the overlap is 73.5 ps at typical and 52.7 ps at fast. The slow figure is not known, because the pfd bench stops at slow on the lock window.
