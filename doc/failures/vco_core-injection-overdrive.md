# Injection pair had no overdrive at the zero crossing

With a 32u/0.13u cross-coupled pair the two tank nodes met at 0.56 V, and a minimum-length injection device with its source there has a threshold of 0.51 V. A pulse peak of 1.13 V left about 60 mV of overdrive at the typical corner and none at the slow corner, and the pulses did not pull the oscillator.

The pair is now 96u/0.2u, which brings the crossing level to about 0.46 V, and the injection device uses L=0.15u. Both use the kit's reverse short-channel effect, where the threshold falls by about 30 mV at 0.15 um and 80 mV at 0.2 um against 0.13 um.
