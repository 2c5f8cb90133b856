# Net charge set by the lag of the PFD complements

The pump drove its output switch from `up` and its dump switch from `up_b` on the up side, and the reverse on the down side (output switch from `dn_b`, dump switch from `dn`). In lock the complements lag their true phases by one PFD inverter, so the up current moved to vctrl one lag earlier than the dump switch let go of it, while the down current did the opposite. With equal 100 ps pulses and a 40 ps lag the cp bench gave -4.2 fC per cycle at typical, and the schematic moved about 3 fC for each 40 ps of lag.

Each side now takes its timing from one input. A NAND on `up` drives the up output switch, and an inverter after it drives the up dump switch. A NOR on `dn_b` drives the down output switch, and an inverter after it drives the down dump switch. `up_b` and `dn` are not connected, so the lag only shifts the down side as a whole. On the schematic the net charge changes by less than 0.01 fC for lags from 0 to 55 ps at typical and slow.
