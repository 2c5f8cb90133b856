.subckt lock_window up_s dn_s early late vdd vss

* INPUT BUFFERS
XMW1 up_b up_s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u                                           $ light first stage, keeps the sense edge sharp
XMW2 up_b up_s vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                                           $ light first stage, keeps the sense edge sharp
XMW3 up_drive up_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u                                       $ sign flop's stage, shared by both arbiters
XMW4 up_drive up_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u                                   $ sign flop's stage, shared by both arbiters
XMW5 dn_b dn_s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u                                           $ as XMW1
XMW6 dn_b dn_s vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                                           $ as XMW2
XMW7 dn_drive dn_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u                                       $ as XMW3
XMW8 dn_drive dn_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u                                   $ as XMW4

* DELAY LATE
XRLD1 up_drive up_delayed_late_1 vss rppd w=0.5u l=0.5u                                                                             $ 2 kohm in five short segments, whose heads' negative temperature coefficient offsets the capacitor's corner
XRLD2 up_delayed_late_1 up_delayed_late_2 vss rppd w=0.5u l=0.5u                                                                    $ as XRLD1
XRLD3 up_delayed_late_2 up_delayed_late_3 vss rppd w=0.5u l=0.5u                                                                    $ as XRLD1
XRLD4 up_delayed_late_3 up_delayed_late_4 vss rppd w=0.5u l=0.5u                                                                    $ as XRLD1
XRLD5 up_delayed_late_4 up_delayed_late vss rppd w=0.5u l=0.5u                                                                      $ as XRLD1
XCL1 up_delayed_late vss cap_cmim w=2.09u l=2.09u                                                                                   $ 6.9 fF behind the resistor delays this input, 15.4 ps at typical
XRLM1 dn_drive dn_dummy_late_1 vss rppd w=0.5u l=0.5u                                                                               $ dummy, the same segments into the other input
XRLM2 dn_dummy_late_1 dn_dummy_late_2 vss rppd w=0.5u l=0.5u                                                                        $ dummy segment
XRLM3 dn_dummy_late_2 dn_dummy_late_3 vss rppd w=0.5u l=0.5u                                                                        $ dummy segment
XRLM4 dn_dummy_late_3 dn_dummy_late_4 vss rppd w=0.5u l=0.5u                                                                        $ dummy segment
XRLM5 dn_dummy_late_4 dn_dummy_late vss rppd w=0.5u l=0.5u                                                                          $ dummy segment
XCL2 dn_drive vss cap_cmim w=2.09u l=2.09u                                                                                          $ dummy, the same capacitor ahead of the resistor

* MUTEX LATE
XML1 grant_up_b_late up_delayed_late vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                      $ input pull-up, small to keep the input load light
XML2 grant_up_b_late grant_dn_b_late vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                      $ cross-coupled pull-up, long for a small offset
XML3 grant_up_b_late up_delayed_late mutex_up_late vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u            $ deciding device, its gate load equal to the window capacitor
XML4 mutex_up_late grant_dn_b_late vss vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u                        $ cross-coupled, long for a small offset
XML5 grant_dn_b_late dn_dummy_late vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                        $ as XML1
XML6 grant_dn_b_late grant_up_b_late vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                      $ as XML2
XML7 grant_dn_b_late dn_dummy_late mutex_dn_late vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u              $ as XML3
XML8 mutex_dn_late grant_up_b_late vss vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u                        $ as XML4

* FILTER LATE
XML9 grant_up_late grant_up_b_late grant_dn_b_late vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u       $ passes a grant only once the mutex has resolved
XML10 grant_up_late grant_up_b_late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                  $ holds the grant low through a tie
XML11 grant_dn_late grant_dn_b_late grant_up_b_late vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u      $ as XML9
XML12 grant_dn_late grant_dn_b_late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                  $ as XML10

* HOLDING LATCH LATE
XML13 state_b_late_stack grant_up_late vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u               $ nor latch, holds the decision until the next one
XML14 state_b_late state_late state_b_late_stack vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u         $ nor latch, holds the decision until the next one
XML15 state_b_late grant_up_late vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u                     $ set by the grant, beats the feedback
XML16 state_b_late state_late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                        $ nor latch feedback
XML17 state_late_stack grant_dn_late vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                 $ as XML13
XML18 state_late state_b_late state_late_stack vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u           $ as XML14
XML19 state_late grant_dn_late vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u                       $ as XML15
XML20 state_late state_b_late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                        $ as XML16
XML21 late state_b_late vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                              $ drives the logic input and its wire
XML22 late state_b_late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                              $ drives the logic input and its wire

* DELAY EARLY
XRED1 dn_drive dn_delayed_early_1 vss rppd w=0.5u l=0.5u                                                                            $ 2 kohm in five short segments, whose heads' negative temperature coefficient offsets the capacitor's corner
XRED2 dn_delayed_early_1 dn_delayed_early_2 vss rppd w=0.5u l=0.5u                                                                  $ as XRED1
XRED3 dn_delayed_early_2 dn_delayed_early_3 vss rppd w=0.5u l=0.5u                                                                  $ as XRED1
XRED4 dn_delayed_early_3 dn_delayed_early_4 vss rppd w=0.5u l=0.5u                                                                  $ as XRED1
XRED5 dn_delayed_early_4 dn_delayed_early vss rppd w=0.5u l=0.5u                                                                    $ as XRED1
XCE1 dn_delayed_early vss cap_cmim w=1.94u l=1.94u                                                                                  $ 6.0 fF, -14.6 ps at typical; the early edge needs less than the late one (failure note on the window retune)
XREM1 up_drive up_dummy_early_1 vss rppd w=0.5u l=0.5u                                                                              $ dummy, the same segments into the other input
XREM2 up_dummy_early_1 up_dummy_early_2 vss rppd w=0.5u l=0.5u                                                                      $ dummy segment
XREM3 up_dummy_early_2 up_dummy_early_3 vss rppd w=0.5u l=0.5u                                                                      $ dummy segment
XREM4 up_dummy_early_3 up_dummy_early_4 vss rppd w=0.5u l=0.5u                                                                      $ dummy segment
XREM5 up_dummy_early_4 up_dummy_early vss rppd w=0.5u l=0.5u                                                                        $ dummy segment
XCE2 up_drive vss cap_cmim w=1.94u l=1.94u                                                                                          $ dummy, the same capacitor ahead of the resistor

* MUTEX EARLY
XME1 grant_dn_b_early dn_delayed_early vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                    $ input pull-up, small to keep the input load light
XME2 grant_dn_b_early grant_up_b_early vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                    $ cross-coupled pull-up, long for a small offset
XME3 grant_dn_b_early dn_delayed_early mutex_dn_early vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u         $ deciding device, its gate load equal to the window capacitor
XME4 mutex_dn_early grant_up_b_early vss vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u                      $ cross-coupled, long for a small offset
XME5 grant_up_b_early up_dummy_early vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                      $ as XME1
XME6 grant_up_b_early grant_dn_b_early vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                    $ as XME2
XME7 grant_up_b_early up_dummy_early mutex_up_early vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u           $ as XME3
XME8 mutex_up_early grant_dn_b_early vss vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u                      $ as XME4

* FILTER EARLY
XME9 grant_dn_early grant_dn_b_early grant_up_b_early vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u    $ passes a grant only once the mutex has resolved
XME10 grant_dn_early grant_dn_b_early vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                $ holds the grant low through a tie
XME11 grant_up_early grant_up_b_early grant_dn_b_early vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u   $ as XME9
XME12 grant_up_early grant_up_b_early vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                $ as XME10

* HOLDING LATCH EARLY
XME13 state_b_early_stack grant_dn_early vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u             $ nor latch, holds the decision until the next one
XME14 state_b_early state_early state_b_early_stack vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u      $ nor latch, holds the decision until the next one
XME15 state_b_early grant_dn_early vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u                   $ set by the grant, beats the feedback
XME16 state_b_early state_early vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                      $ nor latch feedback
XME17 state_early_stack grant_up_early vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u               $ as XME13
XME18 state_early state_b_early state_early_stack vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u        $ as XME14
XME19 state_early grant_up_early vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u                     $ as XME15
XME20 state_early state_b_early vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                      $ as XME16
XME21 early state_b_early vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                            $ drives the logic input and its wire
XME22 early state_b_early vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                            $ drives the logic input and its wire

* WIRE LOADS
XWW1 up_b vss cparasitic c=0.3f                                                                                                     $ wire to the second stage
XWW2 dn_b vss cparasitic c=0.3f                                                                                                     $ wire to the second stage
XWW3 up_drive vss cparasitic c=1f                                                                                                   $ wire to both delays
XWW4 dn_drive vss cparasitic c=1f                                                                                                   $ wire to both delays
XWW5 up_delayed_late vss cparasitic c=0.3f                                                                                          $ wire from the resistor to the mutex
XWW6 dn_dummy_late vss cparasitic c=0.3f                                                                                            $ wire from the resistor to the mutex
XWW7 grant_up_b_late vss cparasitic c=0.5f                                                                                          $ cross-coupled wires of the mutex, equal on both halves
XWW8 grant_dn_b_late vss cparasitic c=0.5f                                                                                          $ cross-coupled wires of the mutex, equal on both halves
XWW9 grant_up_late vss cparasitic c=0.3f                                                                                            $ filter output, driven by small devices
XWW10 grant_dn_late vss cparasitic c=0.3f                                                                                           $ filter output, driven by small devices
XWW11 state_late vss cparasitic c=0.3f                                                                                              $ latch wire
XWW12 state_b_late vss cparasitic c=0.3f                                                                                            $ latch wire
XWW13 dn_delayed_early vss cparasitic c=0.3f                                                                                        $ wire from the resistor to the mutex
XWW14 up_dummy_early vss cparasitic c=0.3f                                                                                          $ wire from the resistor to the mutex
XWW15 grant_dn_b_early vss cparasitic c=0.5f                                                                                        $ cross-coupled wires of the mutex, equal on both halves
XWW16 grant_up_b_early vss cparasitic c=0.5f                                                                                        $ cross-coupled wires of the mutex, equal on both halves
XWW17 grant_dn_early vss cparasitic c=0.3f                                                                                          $ filter output, driven by small devices
XWW18 grant_up_early vss cparasitic c=0.3f                                                                                          $ filter output, driven by small devices
XWW19 state_early vss cparasitic c=0.3f                                                                                             $ latch wire
XWW20 state_b_early vss cparasitic c=0.3f                                                                                           $ latch wire
.ends lock_window
