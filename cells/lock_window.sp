.subckt lock_window up dn early late vdd vss

* INPUT BUFFERS
XMW1 up_fast_b up vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u                         $ reference stage
XMW2 up_fast_b up vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u                         $ reference stage
XMW3 up_fast up_fast_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                    $ same in both chains, restores a sharp edge
XMW4 up_fast up_fast_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                    $ same in both chains, restores a sharp edge
XMW5 up_slow_b up vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                         $ weaker than the reference stage by the window
XMW6 up_slow_b up vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u                      $ weaker than the reference stage by the window
XMW7 up_slow up_slow_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                    $ same in both chains, restores a sharp edge
XMW8 up_slow up_slow_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                    $ same in both chains, restores a sharp edge
XMW9 dn_fast_b dn vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u                         $ reference stage
XMW10 dn_fast_b dn vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u                        $ reference stage
XMW11 dn_fast dn_fast_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                   $ same in both chains, restores a sharp edge
XMW12 dn_fast dn_fast_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                   $ same in both chains, restores a sharp edge
XMW13 dn_slow_b dn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                        $ weaker than the reference stage by the window
XMW14 dn_slow_b dn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u                     $ weaker than the reference stage by the window
XMW15 dn_slow dn_slow_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                   $ same in both chains, restores a sharp edge
XMW16 dn_slow dn_slow_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                   $ same in both chains, restores a sharp edge

* CLEAR TIMING LATE
XMW17 idle_stack_late up_slow vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u             $ nor of the inputs, high once both have fallen
XMW18 idle_late dn_fast idle_stack_late vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u       $ nor of the inputs, high once both have fallen
XMW19 idle_late up_slow vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                   $ nor of the inputs, quick to fall on either edge
XMW20 idle_late dn_fast vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                   $ nor of the inputs, quick to fall on either edge
XMW21 clear_b_late idle_late vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u              $ releases the clear quickly on an input edge
XMW22 clear_b_late idle_late vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u              $ long and narrow, delays the clear to give the mutex time

* EDGE LATCH UP_SLOW
XMW23 request_up_slow_late up_slow vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u        $ sets on the rising edge, beats the clear while both are on
XMW24 request_up_slow_late clear_b_late vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u   $ clears after both inputs have fallen
XMW25 held_up_slow_late request_up_slow_late vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u $ keeper inverter
XMW26 held_up_slow_late request_up_slow_late vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.058p as=0.058p pd=0.98u ps=0.98u $ keeper inverter
XMW27 request_up_slow_late held_up_slow_late vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ weak keeper, holds the request after the input falls
XMW28 request_up_slow_late held_up_slow_late vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ weak keeper, holds the idle request

* EDGE LATCH DN_FAST
XMW29 request_dn_fast_late dn_fast vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u        $ sets on the rising edge, beats the clear while both are on
XMW30 request_dn_fast_late clear_b_late vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u   $ clears after both inputs have fallen
XMW31 held_dn_fast_late request_dn_fast_late vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u $ keeper inverter
XMW32 held_dn_fast_late request_dn_fast_late vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.058p as=0.058p pd=0.98u ps=0.98u $ keeper inverter
XMW33 request_dn_fast_late held_dn_fast_late vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ weak keeper, holds the request after the input falls
XMW34 request_dn_fast_late held_dn_fast_late vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ weak keeper, holds the idle request

* MUTEX
XMW35 mutex_stack_up_slow_late request_up_slow_late vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ matched halves, nor on the active-low requests
XMW36 grant_up_slow_late grant_dn_fast_late mutex_stack_up_slow_late vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ matched halves, nor on the active-low requests
XMW37 grant_up_slow_late request_up_slow_late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ matched halves, nor on the active-low requests
XMW38 grant_up_slow_late grant_dn_fast_late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ matched halves, nor on the active-low requests
XMW39 mutex_stack_dn_fast_late request_dn_fast_late vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ matched halves, nor on the active-low requests
XMW40 grant_dn_fast_late grant_up_slow_late mutex_stack_dn_fast_late vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ matched halves, nor on the active-low requests
XMW41 grant_dn_fast_late request_dn_fast_late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ matched halves, nor on the active-low requests
XMW42 grant_dn_fast_late grant_up_slow_late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ matched halves, nor on the active-low requests

* HOLDING LATCH LATE
XMW43 state_b_late grant_up_slow_late vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u     $ overpowers the latch pull-up within the grant
XMW44 state_late grant_dn_fast_late vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u       $ overpowers the latch pull-up within the grant
XMW45 state_late state_b_late vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u             $ latch, weak against the set devices
XMW46 state_late state_b_late vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.058p as=0.058p pd=0.98u ps=0.98u             $ latch, weak against the set devices
XMW47 state_b_late state_late vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u             $ latch, weak against the set devices
XMW48 state_b_late state_late vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.058p as=0.058p pd=0.98u ps=0.98u             $ latch, weak against the set devices
XMW49 late state_b_late vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                   $ drives the logic input and its wire
XMW50 late state_b_late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                   $ drives the logic input and its wire

* CLEAR TIMING EARLY
XMW51 idle_stack_early dn_slow vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u            $ nor of the inputs, high once both have fallen
XMW52 idle_early up_fast idle_stack_early vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u     $ nor of the inputs, high once both have fallen
XMW53 idle_early dn_slow vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                  $ nor of the inputs, quick to fall on either edge
XMW54 idle_early up_fast vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                  $ nor of the inputs, quick to fall on either edge
XMW55 clear_b_early idle_early vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u            $ releases the clear quickly on an input edge
XMW56 clear_b_early idle_early vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u            $ long and narrow, delays the clear to give the mutex time

* EDGE LATCH DN_SLOW
XMW57 request_dn_slow_early dn_slow vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u       $ sets on the rising edge, beats the clear while both are on
XMW58 request_dn_slow_early clear_b_early vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u $ clears after both inputs have fallen
XMW59 held_dn_slow_early request_dn_slow_early vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u $ keeper inverter
XMW60 held_dn_slow_early request_dn_slow_early vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.058p as=0.058p pd=0.98u ps=0.98u $ keeper inverter
XMW61 request_dn_slow_early held_dn_slow_early vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ weak keeper, holds the request after the input falls
XMW62 request_dn_slow_early held_dn_slow_early vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ weak keeper, holds the idle request

* EDGE LATCH UP_FAST
XMW63 request_up_fast_early up_fast vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u       $ sets on the rising edge, beats the clear while both are on
XMW64 request_up_fast_early clear_b_early vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u $ clears after both inputs have fallen
XMW65 held_up_fast_early request_up_fast_early vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u $ keeper inverter
XMW66 held_up_fast_early request_up_fast_early vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.058p as=0.058p pd=0.98u ps=0.98u $ keeper inverter
XMW67 request_up_fast_early held_up_fast_early vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ weak keeper, holds the request after the input falls
XMW68 request_up_fast_early held_up_fast_early vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ weak keeper, holds the idle request

* MUTEX
XMW69 mutex_stack_dn_slow_early request_dn_slow_early vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ matched halves, nor on the active-low requests
XMW70 grant_dn_slow_early grant_up_fast_early mutex_stack_dn_slow_early vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ matched halves, nor on the active-low requests
XMW71 grant_dn_slow_early request_dn_slow_early vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ matched halves, nor on the active-low requests
XMW72 grant_dn_slow_early grant_up_fast_early vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ matched halves, nor on the active-low requests
XMW73 mutex_stack_up_fast_early request_up_fast_early vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ matched halves, nor on the active-low requests
XMW74 grant_up_fast_early grant_dn_slow_early mutex_stack_up_fast_early vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ matched halves, nor on the active-low requests
XMW75 grant_up_fast_early request_up_fast_early vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ matched halves, nor on the active-low requests
XMW76 grant_up_fast_early grant_dn_slow_early vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ matched halves, nor on the active-low requests

* HOLDING LATCH EARLY
XMW77 state_b_early grant_dn_slow_early vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u   $ overpowers the latch pull-up within the grant
XMW78 state_early grant_up_fast_early vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u     $ overpowers the latch pull-up within the grant
XMW79 state_early state_b_early vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u           $ latch, weak against the set devices
XMW80 state_early state_b_early vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.058p as=0.058p pd=0.98u ps=0.98u           $ latch, weak against the set devices
XMW81 state_b_early state_early vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u           $ latch, weak against the set devices
XMW82 state_b_early state_early vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.058p as=0.058p pd=0.98u ps=0.98u           $ latch, weak against the set devices
XMW83 early state_b_early vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                 $ drives the logic input and its wire
XMW84 early state_b_early vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                 $ drives the logic input and its wire
.ends lock_window
