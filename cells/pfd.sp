.subckt pfd ref fb up up_b dn dn_b vdd vss

* REFERENCE SIDE
XMR1 arm_r ref vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u                    $ weak, loses to the reset stack when the clock is already low
XMR2 arm_r flag_f reset_r vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                 $ reset stack, sets the overlap with the hold pull-up
XMR3 reset_r flag_r vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                   $ reset stack, sets the overlap with the hold pull-up
XMR4 hold_r arm_r vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 ad=0.406p as=0.406p pd=3.38u ps=3.38u                 $ clears the output within the overlap
XMR5 hold_r arm_r tail_r vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u              $ armed stack, wide for a fast set
XMR6 tail_r ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                   $ clock device next to ground, wide for a fast set
XMR7 hold_r flag_r vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u              $ weak keeper, holds the idle state while the input stalls
XMR8 flag_r hold_r vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.464p as=0.464p pd=3.78u ps=3.78u                $ light internal copy, keeps the reset loop short
XMR9 flag_r hold_r vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u                $ light internal copy, keeps the reset loop short
XMR10 drive_r flag_r vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.464p as=0.464p pd=3.78u ps=3.78u              $ buffers the reset loop from the output stage
XMR11 drive_r flag_r vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u              $ buffers the reset loop from the output stage
XMR12 up drive_r vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u                  $ sized for the pump switch drivers and the samplers
XMR13 up drive_r vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u                  $ sized for the pump switch drivers and the samplers
XMR14 up_b up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u                     $ drives the complementary pump switch driver
XMR15 up_b up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                     $ drives the complementary pump switch driver
XCPR1 hold_r vss cparasitic c=0.5f                                                                               $ wire on the dynamic node
XCPR2 flag_r vss cparasitic c=1f                                                                                 $ wire to the other side

* FEEDBACK SIDE
XMF1 arm_f fb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u                     $ weak, loses to the reset stack when the clock is already low
XMF2 arm_f flag_r reset_f vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                 $ reset stack, sets the overlap with the hold pull-up
XMF3 reset_f flag_f vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                   $ reset stack, sets the overlap with the hold pull-up
XMF4 hold_f arm_f vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 ad=0.406p as=0.406p pd=3.38u ps=3.38u                 $ clears the output within the overlap
XMF5 hold_f arm_f tail_f vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u              $ armed stack, wide for a fast set
XMF6 tail_f fb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                    $ clock device next to ground, wide for a fast set
XMF7 hold_f flag_f vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u              $ weak keeper, holds the idle state while the input stalls
XMF8 flag_f hold_f vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.464p as=0.464p pd=3.78u ps=3.78u                $ light internal copy, keeps the reset loop short
XMF9 flag_f hold_f vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u                $ light internal copy, keeps the reset loop short
XMF10 drive_f flag_f vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.464p as=0.464p pd=3.78u ps=3.78u              $ buffers the reset loop from the output stage
XMF11 drive_f flag_f vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u              $ buffers the reset loop from the output stage
XMF12 dn drive_f vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u                  $ lighter pump load than up, sized to match its edge
XMF13 dn drive_f vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u                  $ lighter pump load than up, sized to match its edge
XMF14 dn_b dn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u                     $ drives the complementary pump switch driver
XMF15 dn_b dn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u                     $ drives the complementary pump switch driver
XCPF1 hold_f vss cparasitic c=0.5f                                                                               $ wire on the dynamic node
XCPF2 flag_f vss cparasitic c=1f                                                                                 $ wire to the other side
.ends pfd
