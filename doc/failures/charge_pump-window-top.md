# Replica loop out of range at the top of the window

At slow (1.14 V, 125 C) the mismatch reached 4.3 % at vctrl = 0.9 V on the cp bench. The PMOS sources there have about 0.2 V across them and need a low vbp, but the NMOS half of the replica amplifier could pull its output only to its tail node plus a saturation voltage, about 0.51 V, and the replica node lagged vctrl by 47 mV.

The NMOS input pair of the amplifier is now narrow and long (1 um by 4 um), which lowers its tail node, and the PMOS sources are twice as wide, so they carry their current at a smaller overdrive. The nominal-code mismatch at slow fell to 1.2 %.
