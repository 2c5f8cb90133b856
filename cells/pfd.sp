.subckt pfd ref fb up up_b dn dn_b up_s dn_s vdd vss

* REFERENCE SIDE
XMR1 arm_r ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u                          $ arms the side while its input is low
XMR2 arm_r flag_f dis_r vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                         $ disarms both sides once both are set, a stage ahead of the reset
XMR3 dis_r flag_r vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                           $ disarms both sides once both are set, a stage ahead of the reset
XMR4 hold_r arm_r tail_r vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u                    $ set stack, falls on the input's rising edge while armed
XMR5 tail_r ref vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u                         $ set stack, input next to ground
XMR6 hold_r flag_r vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u                    $ weak keeper, holds the idle state
XMR7 hold_r rdb_r rpath_r vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u                   $ reset stack, two inverters after the later set
XMR8 rpath_r rdb_f vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u                      $ reset stack, two inverters after the later set
XMR9p flag_r hold_r vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.464p as=0.464p pd=3.78u ps=3.78u                     $ first reset inverter, also the state for the output and sense
XMR9n flag_r hold_r vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u                     $ first reset inverter, also the state for the output and sense
XMR10p rdb_r flag_r vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u                     $ second reset inverter, drives both reset stacks
XMR10n rdb_r flag_r vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                     $ second reset inverter, drives both reset stacks
XMR11p drive_r flag_r vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u                   $ buffers the state from the output stage
XMR11n drive_r flag_r vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                   $ buffers the state from the output stage
XMR12p up drive_r vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u                           $ drives the pump's switch driver, the complement and wire
XMR12n up drive_r vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u                           $ drives the pump's switch driver, the complement and wire
XMR13p up_b up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u                              $ complement for the pump, same size on both sides
XMR13n up_b up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                              $ complement for the pump, same size on both sides
XMR14 sense_b_r flag_r vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                  $ sets the sense latch on the set edge
XMR15 sense_b_r clear_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                     $ clears the latch after the reference falls
XMR16p sense_r sense_b_r vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                    $ latch forward inverter
XMR16n sense_r sense_b_r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u                $ latch forward inverter
XMR17p sense_b_r sense_r vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u              $ weak latch feedback, loses to set and clear
XMR17n sense_b_r sense_r vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u              $ weak latch feedback, loses to set and clear
XMR18p smid_r sense_r vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u                   $ sense buffer
XMR18n smid_r sense_r vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                   $ sense buffer
XMR19p up_s smid_r vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.696p as=0.696p pd=5.38u ps=5.38u                      $ drives the sign flop, both arbiters and the wire
XMR19n up_s smid_r vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u                      $ drives the sign flop, both arbiters and the wire

* FEEDBACK SIDE, a copy of the reference side
XMF1 arm_f fb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u                           $ as XMR1
XMF2 arm_f flag_r dis_f vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                         $ as XMR2
XMF3 dis_f flag_f vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                           $ as XMR3
XMF4 hold_f arm_f tail_f vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u                    $ as XMR4
XMF5 tail_f fb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u                          $ as XMR5
XMF6 hold_f flag_f vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u                    $ as XMR6
XMF7 hold_f rdb_f rpath_f vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u                   $ as XMR7
XMF8 rpath_f rdb_r vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u                      $ as XMR8
XMF9p flag_f hold_f vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.464p as=0.464p pd=3.78u ps=3.78u                     $ as XMR9p
XMF9n flag_f hold_f vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u                     $ as XMR9n
XMF10p rdb_f flag_f vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u                     $ as XMR10p
XMF10n rdb_f flag_f vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                     $ as XMR10n
XMF11p drive_f flag_f vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u                   $ as XMR11p
XMF11n drive_f flag_f vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                   $ as XMR11n
XMF12p dn drive_f vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u                           $ as XMR12p
XMF12n dn drive_f vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u                           $ as XMR12n
XMF13p dn_b dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u                              $ as XMR13p
XMF13n dn_b dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                              $ as XMR13n
XMF14 sense_b_f flag_f vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                  $ as XMR14
XMF15 sense_b_f clear_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                     $ as XMR15
XMF16p sense_f sense_b_f vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                    $ as XMR16p
XMF16n sense_f sense_b_f vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u                $ as XMR16n
XMF17p sense_b_f sense_f vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u              $ as XMR17p
XMF17n sense_b_f sense_f vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u              $ as XMR17n
XMF18p smid_f sense_f vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u                   $ as XMR18p
XMF18n smid_f sense_f vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                   $ as XMR18n
XMF19p dn_s smid_f vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.696p as=0.696p pd=5.38u ps=5.38u                      $ as XMR19p
XMF19n dn_s smid_f vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u                      $ as XMR19n

* SENSE CLEAR
* A low pulse of three inverter delays after each falling reference edge clears both sense latches.
XMC1p ref_clear ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                     $ own input inverter
XMC1n ref_clear ref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u                     $ own input inverter
XMC2p clear1 ref_clear vdd vdd sg13_lv_pmos w=0.4u l=0.25u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u                  $ long channel, sets the pulse width
XMC2n clear1 ref_clear vss vss sg13_lv_nmos w=0.2u l=0.25u ng=1 ad=0.058p as=0.058p pd=0.98u ps=0.98u                  $ long channel, sets the pulse width
XMC3p clear2 clear1 vdd vdd sg13_lv_pmos w=0.4u l=0.25u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u                     $ long channel, sets the pulse width
XMC3n clear2 clear1 vss vss sg13_lv_nmos w=0.2u l=0.25u ng=1 ad=0.058p as=0.058p pd=0.98u ps=0.98u                     $ long channel, sets the pulse width
XMC4p clear3 clear2 vdd vdd sg13_lv_pmos w=0.4u l=0.25u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u                     $ long channel, sets the pulse width
XMC4n clear3 clear2 vss vss sg13_lv_nmos w=0.2u l=0.25u ng=1 ad=0.058p as=0.058p pd=0.98u ps=0.98u                     $ long channel, sets the pulse width
XMC5p clear_b ref_clear vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u                 $ nand, light pull-up ends the pulse
XMC6p clear_b clear3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u                    $ nand, light pull-up ends the pulse
XMC5n clear_b ref_clear clear_x vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u             $ nand, strong pull-down starts the pulse
XMC6n clear_x clear3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u                    $ nand, strong pull-down starts the pulse

* WIRE LOADS
XWRhold hold_r vss cparasitic c=0.5f                   $ short dynamic node
XWFhold hold_f vss cparasitic c=0.5f                   $ as XWRhold
XWRflag flag_r vss cparasitic c=1f                     $ crosses to the other side's disarm stack
XWFflag flag_f vss cparasitic c=1f                     $ as XWRflag
XWRrdb rdb_r vss cparasitic c=1f                       $ crosses to the other side's reset stack
XWFrdb rdb_f vss cparasitic c=1f                       $ as XWRrdb
XWRsense sense_b_r vss cparasitic c=0.5f               $ weak latch node
XWFsense sense_b_f vss cparasitic c=0.5f               $ as XWRsense
XWclear clear_b vss cparasitic c=2f                    $ runs to both sense latches
.ends pfd
