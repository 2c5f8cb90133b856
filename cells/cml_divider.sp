.subckt cml_divider in_p in_n out_p out_n ibias vdd vss

* INPUT COUPLING
XCCP in_p ck_p cap_cmim w=8u l=8u             ; 96 fF, passes about 70 % of the tank swing to the clock gates
XCCN in_n ck_n cap_cmim w=8u l=8u             ; 96 fF, matches the other side
XRBP ck_p ibias vss rsil w=0.5u l=200u        ; 2.8 kohm, high-pass corner near 0.6 GHz
XRBN ck_n ibias vss rsil w=0.5u l=200u        ; 2.8 kohm, matches the other side

* MIRROR DIODE
* The clock devices are the latch tails. They mirror this diode through the bias resistors, and a
* separate tail device would leave the stack too little headroom at 1.2 V.
XMD ibias ibias vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 50 uA reference for the clock devices

* MASTER LATCH, TRANSPARENT WHILE ck_n IS HIGH
XM1 srcm1 ck_n vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u ; clock device and tail, eight times the diode
XM2 srcm2 ck_p vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u ; clock device and tail, eight times the diode
XM3 m_n out_n srcm1 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u ; data pair, inverted feedback from the slave, steers 0.8 mA with 0.3 V
XM4 m_p out_p srcm1 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u ; data pair, inverted feedback from the slave, steers 0.8 mA with 0.3 V
XM5 m_n m_p srcm2 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u ; hold pair, loop gain above one at fast
XM6 m_p m_n srcm2 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u ; hold pair, loop gain above one at fast
XRM1 vdd m_n vss rsil w=0.5u l=65u            ; 910 ohm load, narrow to keep its capacitance low
XRM2 vdd m_p vss rsil w=0.5u l=65u            ; 910 ohm load, narrow to keep its capacitance low

* SLAVE LATCH, TRANSPARENT WHILE ck_p IS HIGH
XS1 srcs1 ck_p vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u ; clock device and tail, eight times the diode
XS2 srcs2 ck_n vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u ; clock device and tail, eight times the diode
XS3 out_n m_p srcs1 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u ; data pair from the master, steers 0.8 mA with 0.3 V
XS4 out_p m_n srcs1 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u ; data pair from the master, steers 0.8 mA with 0.3 V
XS5 out_n out_p srcs2 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u ; hold pair, loop gain above one at fast
XS6 out_p out_n srcs2 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u ; hold pair, loop gain above one at fast
XRS1 vdd out_n vss rsil w=0.5u l=65u          ; 910 ohm load, narrow to keep its capacitance low
XRS2 vdd out_p vss rsil w=0.5u l=66.3u        ; 2 % above its twin, so a simulation leaves the balanced start-up state

.ends cml_divider
