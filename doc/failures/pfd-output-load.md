# PFD outputs too weak for the charge pump

The pfd bench first loaded each of up, up_b, dn and dn_b with 3 fF. The charge pump's switch drivers present much more (gate widths of 4 um on up, 5 um on up_b, 2 um on dn and 3 um on dn_b), plus 3 fF of wire on up and dn. With these loads the up pulse reached only 78 % of the supply at typical, and up_b never crossed half the supply, so the up switch would not have turned on.

The bench now loads every output with transistor gates of the pump's driver widths. The output inverters were widened (4/2 um on up, 2/1 um on up_b, 2/1 um on dn), the buffer before them to 1.6/0.8 um, and the set stack to 1 um, so that both pulses reach at least 86 % of the supply at typical.

The up and dn paths are no longer matched, because the pump loads up about twice as heavily as dn. At typical up crosses half the supply about 11 ps after dn at zero phase error, which shifts the sign flop and the lock window thresholds by about 2.5 ps of phase error.
