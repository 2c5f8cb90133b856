.subckt bias ib_vco ib_div8 ib_div4 ib_cp vmid vdd vss

* SUPPLY DIVIDER
XR1 vdd vmid vss rsil w=1u l=292u b=5 ; six filter units
XR2 vmid vss vss rsil w=1u l=292u b=5 ; six filter units, vmid at half supply
XC1 vmid vss cap_cmim w=40u l=40u ; 2.4 pF holds vmid during preset

* PUMP REFERENCE
* Half the supply is forced across twelve filter-resistor units, so the pump current times the
* filter resistance is a fixed share of the supply over process and temperature.
XM1 pmirror spump ptail vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u ; sense input, 8 um2 for offset
XM2 gpump vmid ptail vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u ; reference input
XM3 pmirror pmirror vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; load
XM4 gpump pmirror vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; load
XR3 ptail vss vss rhigh w=0.5u l=12u ; about 8 uA tail, no zero-current state
XM5 spump gpump vdd vdd sg13_lv_pmos w=20u l=2u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u ; 25 uA pass, long for mirror match
XR4 spump vss vss rsil w=1u l=292u b=11 ; twelve units, 24 kohm
XM6 ib_cp gpump vdd vdd sg13_lv_pmos w=20u l=2u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u ; copy of XM5
XC2 gpump vdd cap_cmim w=45u l=45u ; 3 pF dominant pole, the 24 kohm loop has more gain

* VCO AND DIVIDER REFERENCE
XM7 bmirror sbias btail vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u ; sense input
XM8 gbias vmid btail vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u ; reference input
XM9 bmirror bmirror vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; load
XM10 gbias bmirror vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; load
XR5 btail vss vss rhigh w=0.5u l=12u ; about 8 uA tail
XM11 sbias gbias vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u ; 50 uA pass
XR6 sbias vss vss rppd w=2u l=92u ; 12 kohm, low temperature coefficient
XM12 ib_div8 gbias vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u ; 50 uA, copy of XM11
XM13 ib_div4 gbias vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u ; 50 uA, copy of XM11
XM14 nvco gbias vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u ; 50 uA, copy of XM11
XM15 nvco nvco vss vss sg13_lv_nmos w=10.5u l=2u ng=2 ad=1.522p as=3.045p pd=11.08u ps=22.16u ; 20 um2 for matching, 5 % wide for 100 uA out
XM16 ib_vco nvco vss vss sg13_lv_nmos w=10u l=2u ng=2 m=2 ad=1.45p as=2.9p pd=10.58u ps=21.16u ; twice XM15, 100 uA
XC3 gbias vdd cap_cmim w=18u l=18u ; 0.5 pF dominant pole

.ends bias
