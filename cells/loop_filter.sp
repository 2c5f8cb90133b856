.subckt loop_filter vctrl vss
XR1 vctrl zero vss rsil w=1u l=292u b=4 ; five units, 10 kohm, as the bias resistor
XC1 zero vss cap_cmim w=112.5u l=112.5u ; 19 pF
XC2 vctrl vss cap_cmim w=33.6u l=33.6u ; 1.7 pF
.ends loop_filter
