# Up and down switch timing

The cp_en gating put a NAND in front of the up switch and a NOR in front of the down switch. With equal 100 ps up and dn pulses, the up switch was on for 106 ps and the down switch for 69 ps, because the NOR's series PMOS pull-up is slow, and the pump added 2.7 fC per cycle to vctrl at typical.

The NOR's series PMOS are now 5 um, its NMOS 1.5 um and the NAND's PMOS 1 um. Sizing on the switch gate delays alone did not cancel the charge, because charge injection from the switches also enters, so the last step was set on the net charge per cycle. The residue is within 1.4 fC per cycle at every corner over the window, at most about 21 ps of equivalent phase offset at slow (64 uA).
