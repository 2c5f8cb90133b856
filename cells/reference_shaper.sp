* reference_shaper
.subckt reference_shaper ref_in ref_out vdd vss

* INPUT COUPLING
XC1 ref_in g1 cap_cmim w=26u l=26u ; 1 pF, 640 ohm at 250 MHz against the feedback resistor
XR1 o1 g1 vss rsil w=0.5u l=357u ; 5 kohm, holds g1 at the trip point of XM1 and XM2

* SELF-BIASED STAGE
XM1 o1 g1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u ; gm for a steep first edge, twice the NMOS for a centred trip
XM2 o1 g1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; with XM1 sets the stage current (the whole shaper draws 0.14 mA at typical)

* SHARPENING CHAIN
XM3 o2 o1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; light load on o1 to keep its slope
XM4 o2 o1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; half of XM3
XM5 o3 o2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u ; fanout near 3
XM6 o3 o2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; half of XM5
XM7 ref_out o3 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 ad=3.48p as=5.22p pd=25.16u ps=37.74u ; drives the delay line, pfd ref and divider clock, about 30 fF, with margin for wire
XM8 ref_out o3 vss vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=1.74p as=3.48p pd=12.58u ps=25.16u ; half of XM7

.ends reference_shaper
