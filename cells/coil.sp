* coil
.subckt coil tank_p tank_n coil_ct vss
.param lhalf=0.4n                          ; half of 0.8 nH differential, no coupling between halves
.param rhalf={2*3.14159265*8e9*lhalf/coil_q}  ; series loss that gives coil_q at 8 GHz

* WINDING
Lp tank_p mid_p {lhalf}                    ; tank_p half winding
Rp mid_p coil_ct {rhalf}                   ; its series loss
Ln tank_n mid_n {lhalf}                    ; tank_n half winding
Rn mid_n coil_ct {rhalf}                   ; its series loss

* SHUNT TO SUBSTRATE
Cp tank_p vss 12f                          ; oxide to substrate under the tank_p end
Cn tank_n vss 12f                          ; oxide to substrate under the tank_n end
Cct coil_ct vss 8f                         ; centre tap and its feed
.ends coil
