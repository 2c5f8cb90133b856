.subckt loop_filter vctrl vss
* Sized for the detector's net charge slope at balance (about 3.3 times Icp at typical, pfd bench),
* for a crossing near 3 MHz and a margin near 60 degrees with Kvco of about 720 MHz/V.
XR1 vctrl zero vss rsil w=1u l=292u b=4 ; five units, 10 kohm a string
XR2 vctrl zero vss rsil w=1u l=292u b=4 ; four strings in parallel give 2.5 kohm, the zero with C1
XR3 vctrl zero vss rsil w=1u l=292u b=4 ; near 0.9 MHz
XR4 vctrl zero vss rsil w=1u l=292u b=4
XC1 zero vss cap_cmim w=220u l=220u ; 73 pF, sets the crossing for the detector's gain
XC2 vctrl vss cap_cmim w=48u l=48u ; 3.9 pF, the pole near 17 MHz
.ends loop_filter
