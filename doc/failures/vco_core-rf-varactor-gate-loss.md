# One multi-finger rf varactor killed the oscillation

A varactor drawn as a single `sg13_lv_nmos` with `rfmode=1`, w=96u and ng=48 has a Q of about 1.5 at 8 GHz. The rf model adds a fixed gate resistance of about 40 ohm per instance (`rgo`), which the finger count does not divide. The oscillator stopped while the varactor was in its transition and only restarted near vctrl = 0.85 V.

The varactor is now 24 single-finger units (m=24), each with its own gate contact, which gives a Q of 12 to 40 over the window.
