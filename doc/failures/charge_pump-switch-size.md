# Steering switch size

The 12 um PMOS and 6 um NMOS steering switches carried up to 10 fC of channel charge, and the net charge at equal pulses changed by several femtocoulombs over the window. Switches of 1 um by 2 fingers reduced that, but at code 3 the PMOS switch dropped so much at the window top that the up source left saturation, and the code 3 mismatch reached 11.8 % at slow with vctrl = 0.9 V.

The PMOS switches are now 3 um by 2 fingers and the NMOS switches 1 um by 2 fingers, with half-size copies in the replica. The code 3 mismatch at slow is 0.81 % and the nominal code stays below 0.06 % at every corner on the schematic.

The switch threshold moves with vctrl, so the net charge also moved with vctrl when the dump switch edges were sharper than the output switch edges. The inverters that drive the dump switches are therefore weak (0.9 um and 0.4 um PMOS). At slow the up dump switch gate reaches about 1 V within a 100 ps pulse, which is enough to open it.
