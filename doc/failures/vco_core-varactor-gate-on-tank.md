# Varactor gate on the tank did not tune

The first varactors had their gates on the tank nodes and source and drain on vctrl. The tank common mode sits near 0.53 V, so the inversion edge fell at a vctrl near 0.05 V, and the frequency moved only 0.6 % over the 0.3 V to 0.9 V window, almost all of it below 0.45 V. The reverse orientation puts the edge near 1.0 V, above the window.

The gates are now AC-coupled to the tank through 0.6 pF of cap_cmim and biased at 0.82*vdd by an rhigh divider, which places the inversion edge in the middle of the window.
