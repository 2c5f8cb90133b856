* pulse_gate
.subckt pulse_gate in inj_en inj vdd vss

* The pulse is formed only at inj, by a NOR of two buffered edges: start falls a little after
* in rises, stop rises one stage later. Both chains carry edges, never a short pulse, so the
* tapers cannot swallow it. XM11 and XM12 set the width.

* START CHAIN
XM1 a1 in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; light load on the delay line output
XM2 a1 in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; half of XM1
XM3 a2 a1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; taper of about 2.4 a stage
XM4 a2 a1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; half of XM3
XM5 a3 a2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.45p as=2.9p pd=10.58u ps=21.16u ; taper
XM6 a3 a2 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u ; half of XM5
XM7 a4 a3 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 ad=3.48p as=5.22p pd=25.16u ps=37.74u ; taper
XM8 a4 a3 vss vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=1.74p as=3.48p pd=12.58u ps=25.16u ; half of XM7
XM9 start a4 vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8 ad=6.96p as=8.7p pd=50.32u ps=62.9u ; releases the output pull-down, fanout near 1
XM10 start a4 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 ad=3.48p as=5.22p pd=25.16u ps=37.74u ; turns XM26 on in about 25 ps at typical

* STOP CHAIN
XM11 b1 in vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.319p as=0.319p pd=2.78u ps=2.78u ; slow stage, sets the pulse width with XM12
XM12 b1 in vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.1595p as=0.1595p pd=1.68u ps=1.68u ; sets the pulse width with XM11
XM13 b2 b1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u ; taper
XM14 b2 b1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u ; half of XM13
XM15 b3 b2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u ; taper
XM16 b3 b2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; half of XM15
XM17 b4 b3 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=3 ad=3.867p as=3.867p pd=27.83u ps=27.83u ; taper
XM18 b4 b3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.45p as=2.9p pd=10.58u ps=21.16u ; half of XM17
XM19 b5 b4 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=7 ad=6.629p as=6.629p pd=48.03u ps=48.03u ; taper
XM20 b5 b4 vss vss sg13_lv_nmos w=20u l=0.13u ng=3 ad=3.867p as=3.867p pd=27.83u ps=27.83u ; fast fall of b5 for a sharp pulse end

* ENABLE
XM21 stop b5 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=11 ad=10.12p as=10.12p pd=73.3u ps=73.3u ; raises stop in under 30 ps, the end of the pulse
XM22 stop inj_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; holds stop high while disabled, static
XM23 stop b5 s1 vss sg13_lv_nmos w=24u l=0.13u ng=4 ad=3.48p as=5.22p pd=25.16u ps=37.74u ; re-arms after in falls, not timing critical
XM24 s1 inj_en vss vss sg13_lv_nmos w=36u l=0.13u ng=6 ad=5.22p as=6.96p pd=37.74u ps=50.32u ; enable foot, wider than XM23 so it adds little

* OUTPUT
XM25 top stop vdd vdd sg13_lv_pmos w=64u l=0.13u ng=11 ad=10.12p as=10.12p pd=73.3u ps=73.3u ; stacked pull-up, twice the width a single device would need
XM26 inj start top vdd sg13_lv_pmos w=64u l=0.13u ng=11 ad=10.12p as=10.12p pd=73.3u ps=73.3u ; lifts 45 fF from 10 to 90 % in about 26 ps at typical
XM27 inj start vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u ; holds inj low between pulses
XM28 inj stop vss vss sg13_lv_nmos w=32u l=0.13u ng=5 ad=5.568p as=5.568p pd=40.14u ps=40.14u ; ends the pulse, overpowers XM25 and XM26 while stop rises

.ends pulse_gate
