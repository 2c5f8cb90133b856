.subckt sign_flop d clk lead vdd vss

* INPUT BUFFERS
XMS1 d_b d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u                            $ light first stage, keeps the sense edge sharp
XMS2 d_b d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                            $ light first stage, keeps the sense edge sharp
XMS3 d_drive d_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u                      $ sharp edge into the mutex
XMS4 d_drive d_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u                  $ sharp edge into the mutex
XMS5 clk_b clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u                        $ as XMS1
XMS6 clk_b clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                        $ as XMS2
XMS7 clk_drive clk_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u                  $ as XMS3
XMS8 clk_drive clk_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u              $ as XMS4

* MUTEX
XMS9 grant_d_b d_drive vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                 $ input pull-up, small to keep the input load light
XMS10 grant_d_b grant_clk_b vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u            $ cross-coupled pull-up, long for a small offset
XMS11 grant_d_b d_drive mutex_d vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u            $ deciding device, its gate load equal to the window capacitor
XMS12 mutex_d grant_clk_b vss vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u              $ cross-coupled, long for a small offset
XMS13 grant_clk_b clk_drive vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u            $ as XMS9
XMS14 grant_clk_b grant_d_b vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u            $ as XMS10
XMS15 grant_clk_b clk_drive mutex_clk vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u      $ as XMS11
XMS16 mutex_clk grant_d_b vss vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u              $ as XMS12

* FILTER
XMS17 grant_d grant_d_b grant_clk_b vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u   $ passes a grant only once the mutex has resolved
XMS18 grant_d grant_d_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u           $ holds the grant low through a tie
XMS19 grant_clk grant_clk_b grant_d_b vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ as XMS17
XMS20 grant_clk grant_clk_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u       $ as XMS18

* HOLDING LATCH
XMS21 state_b_stack grant_d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u       $ nor latch, holds the decision until the next one
XMS22 state_b state state_b_stack vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u     $ nor latch, holds the decision until the next one
XMS23 state_b grant_d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u             $ set by the grant, beats the feedback
XMS24 state_b state vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u               $ nor latch feedback
XMS25 state_stack grant_clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u       $ as XMS21
XMS26 state state_b state_stack vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u       $ as XMS22
XMS27 state grant_clk vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u             $ as XMS23
XMS28 state state_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u               $ as XMS24
XMS29 lead state_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                $ drives the logic input and its wire
XMS30 lead state_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                $ drives the logic input and its wire

* WIRE LOADS
XWS1 d_b vss cparasitic c=0.3f                                                                                   $ wire to the second stage
XWS2 clk_b vss cparasitic c=0.3f                                                                                 $ wire to the second stage
XWS3 d_drive vss cparasitic c=0.5f                                                                               $ wire to the mutex
XWS4 clk_drive vss cparasitic c=0.5f                                                                             $ wire to the mutex
XWS5 grant_d_b vss cparasitic c=0.5f                                                                             $ cross-coupled wires of the mutex, equal on both halves
XWS6 grant_clk_b vss cparasitic c=0.5f                                                                           $ cross-coupled wires of the mutex, equal on both halves
XWS7 grant_d vss cparasitic c=0.3f                                                                               $ filter output, driven by small devices
XWS8 grant_clk vss cparasitic c=0.3f                                                                             $ filter output, driven by small devices
XWS9 state vss cparasitic c=0.3f                                                                                 $ latch wire
XWS10 state_b vss cparasitic c=0.3f                                                                              $ latch wire
.ends sign_flop
