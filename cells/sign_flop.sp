.subckt sign_flop d clk lead vdd vss

* CLEAR TIMING
XMS1 idle_stack d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                         $ nor of the inputs, high once both have fallen
XMS2 idle clk idle_stack vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                      $ nor of the inputs, high once both have fallen
XMS3 idle d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                               $ nor of the inputs, quick to fall on either edge
XMS4 idle clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                             $ nor of the inputs, quick to fall on either edge
XMS5 clear_b idle vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                         $ releases the clear quickly on an input edge
XMS6 clear_b idle vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u                         $ long and narrow, delays the clear to give the mutex time

* EDGE LATCH D
XMS7 request_d d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                          $ sets on the rising edge, beats the clear while both are on
XMS8 request_d clear_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u                    $ clears after both inputs have fallen
XMS9 held_d request_d vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u                     $ keeper inverter
XMS10 held_d request_d vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.058p as=0.058p pd=0.98u ps=0.98u                    $ keeper inverter
XMS11 request_d held_d vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u                  $ weak keeper, holds the request after the input falls
XMS12 request_d held_d vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u                  $ weak keeper, holds the idle request

* EDGE LATCH CLK
XMS13 request_clk clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                     $ sets on the rising edge, beats the clear while both are on
XMS14 request_clk clear_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u                 $ clears after both inputs have fallen
XMS15 held_clk request_clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u                $ keeper inverter
XMS16 held_clk request_clk vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.058p as=0.058p pd=0.98u ps=0.98u                $ keeper inverter
XMS17 request_clk held_clk vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u              $ weak keeper, holds the request after the input falls
XMS18 request_clk held_clk vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u              $ weak keeper, holds the idle request

* MUTEX
XMS19 mutex_stack_d request_d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u             $ matched halves, nor on the active-low requests
XMS20 grant_d grant_clk mutex_stack_d vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u         $ matched halves, nor on the active-low requests
XMS21 grant_d request_d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                   $ matched halves, nor on the active-low requests
XMS22 grant_d grant_clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                   $ matched halves, nor on the active-low requests
XMS23 mutex_stack_clk request_clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u         $ matched halves, nor on the active-low requests
XMS24 grant_clk grant_d mutex_stack_clk vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u       $ matched halves, nor on the active-low requests
XMS25 grant_clk request_clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u               $ matched halves, nor on the active-low requests
XMS26 grant_clk grant_d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                   $ matched halves, nor on the active-low requests

* HOLDING LATCH
XMS27 state_b grant_d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                     $ overpowers the latch pull-up within the grant
XMS28 state grant_clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                     $ overpowers the latch pull-up within the grant
XMS29 state state_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                       $ latch, weak against the set devices
XMS30 state state_b vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.058p as=0.058p pd=0.98u ps=0.98u                       $ latch, weak against the set devices
XMS31 state_b state vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                       $ latch, weak against the set devices
XMS32 state_b state vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.058p as=0.058p pd=0.98u ps=0.98u                       $ latch, weak against the set devices
XMS33 lead state_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                        $ drives the logic input and its wire
XMS34 lead state_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                        $ drives the logic input and its wire
.ends sign_flop
