# Mismatch at the high current codes

With one replica unit and one up and one down steering switch of fixed size, the switch drop grew with the code while the replica saw only one unit's drop. At code 3 (200 uA) the down sources fell into triode near vctrl = 0.3 V, and the mismatch reached 8.5 % at typical on the cp bench.

The replica's copies of the steering switches are now half the size of the main ones, which matches the drop at the nominal code, and the main switches are wider (12 um PMOS, 6 um NMOS). The worst code at slow is still code 3, at 1.9 %, at the edges of the window.
