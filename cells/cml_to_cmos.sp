.subckt cml_to_cmos in_p in_n out vdd vss

* TAIL REFERENCE
XRR vdd bn vss rsil w=0.5u l=930u             ; 13 kohm, about 40 uA into the diode
XMD bn bn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; reference diode
XMT tail bn vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u ; eight times the diode, about 0.3 mA

* DIFFERENTIAL TO SINGLE-ENDED STAGE
* The inputs take the divider outputs directly, so the tail sits near 0.1 V at slow and runs
* partly in triode there.
XM1 m in_p tail vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.16p as=1.16p pd=9.16u ps=9.16u ; steers the whole tail with 0.25 V of differential input
XM2 o in_n tail vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.16p as=1.16p pd=9.16u ps=9.16u ; steers the whole tail with 0.25 V of differential input
XM3 m m vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.435p as=0.87p pd=3.58u ps=7.16u ; mirror diode, small to keep its pole well above 4 GHz
XM4 o m vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.435p as=0.87p pd=3.58u ps=7.16u ; mirror output

* SELF-BIASED INVERTER
XCC o c cap_cmim w=8u l=8u                    ; 96 fF, about ten times the inverter input
XFN c vdd d vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; feedback gate, high resistance, holds c at the trip point
XFP c vss d vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; feedback gate, high resistance, holds c at the trip point
XN1 d c vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u ; first full-swing stage
XP1 d c vdd vdd sg13_lv_pmos w=3.75u l=0.13u ng=2 ad=0.5437p as=1.087p pd=4.33u ps=8.66u ; 2.5 times the NMOS, trip point near mid-supply

* OUTPUT DRIVER
XN2 e d vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.435p as=0.87p pd=3.58u ps=7.16u ; taper of two
XP2 e d vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=4 ad=1.087p as=1.631p pd=8.66u ps=12.99u ; 2.5 times the NMOS
XN3 f e vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.16p as=1.16p pd=9.16u ps=9.16u ; taper of two
XP3 f e vdd vdd sg13_lv_pmos w=15u l=0.13u ng=8 ad=2.175p as=2.719p pd=17.32u ps=21.65u ; 2.5 times the NMOS
XN4 out f vss vss sg13_lv_nmos w=14u l=0.13u ng=7 ad=2.32p as=2.32p pd=18.32u ps=18.32u ; drives a buf_16 input and 100 fF of wire
XP4 out f vdd vdd sg13_lv_pmos w=35u l=0.13u ng=18 ad=5.075p as=5.639p pd=40.22u ps=44.69u ; 2.5 times the NMOS

.ends cml_to_cmos
