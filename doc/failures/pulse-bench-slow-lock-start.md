# Slow corner slow to lock

At the slow corner one pulse removes only about 13 % of a phase error. The first pulse was aimed at a zero crossing of the idle oscillator, 3 ps away from the landing where lock settles, and after 14 pulses the landing still moved by 0.08 ps a pulse. A longer train locked, but the run then took about 6 minutes of CPU.

The probe train already gives the pull of one pulse against its landing, and lock settles where that pull falls through the middle of its range. The first pulse is now aimed there. The first two probe pulses are left out of the estimate because they upset the oscillator amplitude, and at slow they moved the estimate by 7 ps. With this aim the slow corner locks within 16 pulses to 0.024 ps a pulse. A second train with twice the pulses is run only when the first does not meet the lock rule.
