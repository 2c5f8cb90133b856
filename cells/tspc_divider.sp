.subckt tspc_divider clk rst q vdd vss

* INPUT STAGE, TRANSPARENT WHILE clk IS LOW
XP1 n1 z vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; series pull-up, charges x within a 250 ps low phase at slow
XP2 x clk n1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; series pull-up, charges x within a 250 ps low phase at slow
XN1 x z vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; near minimum, keeps the load on z light

* PRECHARGE STAGE
XP3 n2 rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; blocks the precharge during reset, sized with XP4
XP4 y clk n2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; precharges y through the series pair within a low phase at slow
XN2 y x n3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; evaluate stack
XN3 n3 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; evaluate stack
XN4 y rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; holds y low during reset, nothing opposes it

* OUTPUT STAGE
XP5 z y vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u ; pulls z high, so q goes low
XN5 z y n4 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u ; evaluate stack, sets the rising edge of q
XN6 n4 clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u ; evaluate stack, sets the rising edge of q

* OUTPUT BUFFER
XP6 q z vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.725p as=0.725p pd=5.58u ps=5.58u ; drives the clock input of the next stage and its wire
XN7 q z vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; drives the clock input of the next stage and its wire

.ends tspc_divider
