.subckt pfd ref fb up up_b dn dn_b up_s dn_s vdd vss

* REFERENCE SIDE
XMR1p in_b_r ref vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.464p as=0.464p pd=3.78u ps=3.78u                        $ input inverter, the set stack works on its falling edge
XMR1n in_b_r ref vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u                        $ input inverter, the set stack works on its falling edge
XMR2 arm_r in_b_r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u                       $ arms the side while its input is low
XMR3 arm_r state_r vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                      $ holds the arm node low while the side sets
XMR4 arm_r flag_b_f dis_r vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                       $ disarms the side once both are set, a stage ahead of the reset
XMR5 dis_r flag_b_r vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                         $ disarms the side once both are set, a stage ahead of the reset
XMR6 state_r in_b_r feed_r vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u                      $ set stack, input next to the state so the arm node sees no coupling
XMR7 feed_r arm_r vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u                           $ set stack, armed side next to the supply
XMR8 state_r flag_b_r vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u                 $ weak keeper, holds the idle state
XMR9 state_r rd_r drop_r vss sg13_lv_nmos w=3.5u l=0.13u ng=1 ad=1.015p as=1.015p pd=7.58u ps=7.58u                    $ reset stack, conducts once both sides' second inverters are high
XMR10 drop_r rd_f vss vss sg13_lv_nmos w=3.5u l=0.13u ng=1 ad=1.015p as=1.015p pd=7.58u ps=7.58u                       $ reset stack, conducts once both sides' second inverters are high
XMR11 state_r rd_f cross_r vss sg13_lv_nmos w=3.5u l=0.13u ng=1 ad=1.015p as=1.015p pd=7.58u ps=7.58u                  $ the same stack in the other order, so both sides reset alike whichever sets last
XMR12 cross_r rd_r vss vss sg13_lv_nmos w=3.5u l=0.13u ng=1 ad=1.015p as=1.015p pd=7.58u ps=7.58u                     $ the same stack in the other order, so both sides reset alike whichever sets last
XMR13p flag_b_r state_r vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u                 $ first reset inverter, strong fall, light input on the state node
XMR13n flag_b_r state_r vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1 ad=0.522p as=0.522p pd=4.18u ps=4.18u                 $ first reset inverter, strong fall, light input on the state node
XMR14p rd_r flag_b_r vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=1 ad=1.218p as=1.218p pd=8.98u ps=8.98u                    $ second reset inverter, strong rise into both reset stacks
XMR14n rd_r flag_b_r vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                    $ second reset inverter, strong rise into both reset stacks
XMR15p drive_r state_r vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.696p as=0.696p pd=5.38u ps=5.38u                  $ output branch, keeps the output's load off the reset loop
XMR15n drive_r state_r vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u                  $ output branch, keeps the output's load off the reset loop
XMR16p up drive_r vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u                         $ drives the pump's switch driver, the complement and wire
XMR16n up drive_r vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.725p as=0.725p pd=5.58u ps=5.58u                       $ drives the pump's switch driver, the complement and wire
XMR17p up_b up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u                              $ complement for the pump, same size on both sides
XMR17n up_b up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                              $ complement for the pump, same size on both sides
XMR18 sense_r flag_b_r vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u                  $ sets the sense latch on the set edge
XMR19 sense_r clear vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                     $ clears the latch after the reference falls
XMR20p sense_b_r sense_r vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u                    $ latch forward inverter
XMR20n sense_b_r sense_r vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                    $ latch forward inverter
XMR21p sense_r sense_b_r vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u              $ weak latch feedback, loses to set and clear
XMR21n sense_r sense_b_r vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u              $ weak latch feedback, loses to set and clear
XMR22p up_s sense_b_r vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u                       $ drives the sign flop, both arbiters and the wire
XMR22n up_s sense_b_r vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u                       $ drives the sign flop, both arbiters and the wire

* FEEDBACK SIDE, a copy of the reference side
XMF1p in_b_f fb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.464p as=0.464p pd=3.78u ps=3.78u                         $ as XMR1p
XMF1n in_b_f fb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u                         $ as XMR1n
XMF2 arm_f in_b_f vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u                       $ as XMR2
XMF3 arm_f state_f vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                      $ as XMR3
XMF4 arm_f flag_b_r dis_f vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                       $ as XMR4
XMF5 dis_f flag_b_f vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                         $ as XMR5
XMF6 state_f in_b_f feed_f vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u                      $ as XMR6
XMF7 feed_f arm_f vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u                           $ as XMR7
XMF8 state_f flag_b_f vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u                 $ as XMR8
XMF9 state_f rd_f drop_f vss sg13_lv_nmos w=3.5u l=0.13u ng=1 ad=1.015p as=1.015p pd=7.58u ps=7.58u                    $ as XMR9
XMF10 drop_f rd_r vss vss sg13_lv_nmos w=3.5u l=0.13u ng=1 ad=1.015p as=1.015p pd=7.58u ps=7.58u                       $ as XMR10
XMF11 state_f rd_r cross_f vss sg13_lv_nmos w=3.5u l=0.13u ng=1 ad=1.015p as=1.015p pd=7.58u ps=7.58u                  $ as XMR11
XMF12 cross_f rd_f vss vss sg13_lv_nmos w=3.5u l=0.13u ng=1 ad=1.015p as=1.015p pd=7.58u ps=7.58u                     $ as XMR12
XMF13p flag_b_f state_f vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u                 $ as XMR13p
XMF13n flag_b_f state_f vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1 ad=0.522p as=0.522p pd=4.18u ps=4.18u                 $ as XMR13n
XMF14p rd_f flag_b_f vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=1 ad=1.218p as=1.218p pd=8.98u ps=8.98u                    $ as XMR14p
XMF14n rd_f flag_b_f vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                    $ as XMR14n
XMF15p drive_f state_f vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.696p as=0.696p pd=5.38u ps=5.38u                  $ as XMR15p
XMF15n drive_f state_f vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u                  $ as XMR15n
XMF16p dn drive_f vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u                         $ as XMR16p
XMF16n dn drive_f vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.725p as=0.725p pd=5.58u ps=5.58u                       $ as XMR16n
XMF17p dn_b dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u                              $ as XMR17p
XMF17n dn_b dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                              $ as XMR17n
XMF18 sense_f flag_b_f vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u                  $ as XMR18
XMF19 sense_f clear vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                     $ as XMR19
XMF20p sense_b_f sense_f vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u                    $ as XMR20p
XMF20n sense_b_f sense_f vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                    $ as XMR20n
XMF21p sense_f sense_b_f vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u              $ as XMR21p
XMF21n sense_f sense_b_f vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u              $ as XMR21n
XMF22p dn_s sense_b_f vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u                       $ as XMR22p
XMF22n dn_s sense_b_f vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u                       $ as XMR22n

* SENSE CLEAR
* A high pulse of three inverter delays after each falling reference edge clears both sense latches.
XMC1p clear1 ref vdd vdd sg13_lv_pmos w=0.4u l=0.25u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u                        $ long channel, sets the pulse width
XMC1n clear1 ref vss vss sg13_lv_nmos w=0.2u l=0.25u ng=1 ad=0.058p as=0.058p pd=0.98u ps=0.98u                        $ long channel, sets the pulse width
XMC2p clear2 clear1 vdd vdd sg13_lv_pmos w=0.4u l=0.25u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u                     $ long channel, sets the pulse width
XMC2n clear2 clear1 vss vss sg13_lv_nmos w=0.2u l=0.25u ng=1 ad=0.058p as=0.058p pd=0.98u ps=0.98u                     $ long channel, sets the pulse width
XMC3p clear3 clear2 vdd vdd sg13_lv_pmos w=0.4u l=0.25u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u                     $ long channel, sets the pulse width
XMC3n clear3 clear2 vss vss sg13_lv_nmos w=0.2u l=0.25u ng=1 ad=0.058p as=0.058p pd=0.98u ps=0.98u                     $ long channel, sets the pulse width
XMC4p clear_x ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                           $ nor of ref and its delayed complement
XMC5p clear clear3 clear_x vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                      $ nor of ref and its delayed complement
XMC4n clear ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u                         $ nor, ends the pulse
XMC5n clear clear3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u                      $ nor, ends the pulse
XMD1p dummy1 fb vdd vdd sg13_lv_pmos w=0.4u l=0.25u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u                         $ dummy of the clear chain's load on ref
XMD1n dummy1 fb vss vss sg13_lv_nmos w=0.2u l=0.25u ng=1 ad=0.058p as=0.058p pd=0.98u ps=0.98u                         $ dummy of the clear chain's load on ref
XMD2p dummy2 fb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                             $ dummy of the clear chain's load on ref
XMD2n dummy2 fb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u                         $ dummy of the clear chain's load on ref

* WIRE LOADS
XWRstate state_r vss cparasitic c=0.5f                 $ short dynamic node
XWFstate state_f vss cparasitic c=0.5f                 $ as XWRstate
XWRflag flag_b_r vss cparasitic c=1f                   $ crosses to the other side's disarm stack
XWFflag flag_b_f vss cparasitic c=1f                   $ as XWRflag
XWRrd rd_r vss cparasitic c=1f                         $ crosses to the other side's reset stack
XWFrd rd_f vss cparasitic c=1f                         $ as XWRrd
XWRsense sense_r vss cparasitic c=0.5f                 $ weak latch node
XWFsense sense_f vss cparasitic c=0.5f                 $ as XWRsense
XWclear clear vss cparasitic c=2f                      $ runs to both sense latches
.ends pfd
