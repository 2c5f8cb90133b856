* vco_core
.subckt vco_core tank_p tank_n coil_ct vctrl band0 band1 band2 inj ibias vdd vss

* TAIL MIRROR
XMB ibias ibias vdd vdd sg13_lv_pmos w=8u l=0.4u ng=4 ad=1.16p as=1.74p pd=9.16u ps=13.74u ; diode for the 100 uA reference, L=0.4u for output resistance at 0.6 V of headroom
XMT coil_ct ibias vdd vdd sg13_lv_pmos w=240u l=0.4u ng=120 ad=34.8p as=35.38p pd=274.8u ps=279.4u ; 30 diodes, 3 mA into the centre tap
XCPB ibias vss cparasitic c=5f ; mirror gate line

* CROSS-COUPLED PAIR
XM1 tank_p tank_n vss vss sg13_lv_nmos w=96u l=0.2u ng=48 ad=13.92p as=14.5p pd=109.9u ps=114.5u ; wide and L=0.2u for a low Vgs, which holds the tank common mode near 0.46 V for XMI
XM2 tank_n tank_p vss vss sg13_lv_nmos w=96u l=0.2u ng=48 ad=13.92p as=14.5p pd=109.9u ps=114.5u ; matches XM1

* VARACTORS
* The gates are AC-coupled and held at 0.82*vdd, which centres the inversion edge of the
* varactor on the vctrl window. A gate on the tank itself would sit 0.5 V too low. The gate
* bias settles in about 3 ns, which sets the resistors.
XV1 vctrl var_p vctrl vss sg13_lv_nmos w=2u l=0.25u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u m=24 rfmode=1 ; 24 single-finger units with their own gate contacts keep the rf model's gate loss low, Kvco near 700 MHz/V mid-window
XV2 vctrl var_n vctrl vss sg13_lv_nmos w=2u l=0.25u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u m=24 rfmode=1 ; matches XV1
XCVP tank_p var_p cap_cmim w=20u l=20u ; 0.6 pF, over three times the largest varactor capacitance, so little tuning is lost in series
XCVN tank_n var_n cap_cmim w=20u l=20u ; matches XCVP
XRUP var_p vdd vss rhigh w=1u l=2.9u ; upper leg of the gate bias, 3.7 kohm seen from the gate
XRDP var_p vss vss rhigh w=1u l=14u ; lower leg, sets 0.82*vdd
XRUN var_n vdd vss rhigh w=1u l=2.9u ; matches XRUP
XRDN var_n vss vss rhigh w=1u l=14u ; matches XRDP

* FIXED CAPACITANCE
XCF tank_p tank_n cap_cmim w=10.3u l=10.3u ; places band 7 at 8.75 GHz with vctrl at 0.9 V

* BAND BANK
* A band bit that is high removes its capacitors, so code 0 gives the lowest frequency.
XIN0 on0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; inverter, static load only
XIP0 on0 band0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; inverter, static load only
XC0P tank_p sw0_p cap_cmim w=5.8u l=5.8u ; LSB, moves the band by about 170 MHz
XC0N tank_n sw0_n cap_cmim w=5.8u l=5.8u ; matches XC0P
XS0 sw0_p on0 sw0_n vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.45p as=2.175p pd=11.16u ps=16.74u ; differential switch, on-resistance near a tenth of the reactance it switches
XR0P sw0_p band0 vss rhigh w=0.5u l=14u ; switch bias, 46 kohm, far above the tank so its loss is small
XR0N sw0_n band0 vss rhigh w=0.5u l=14u ; matches XR0P
XIN1 on1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; inverter, static load only
XIP1 on1 band1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; inverter, static load only
XC1P tank_p sw1_p cap_cmim w=8.2u l=8.2u ; twice the LSB
XC1N tank_n sw1_n cap_cmim w=8.2u l=8.2u ; matches XC1P
XS1 sw1_p on1 sw1_n vss sg13_lv_nmos w=20u l=0.13u ng=8 ad=2.9p as=3.625p pd=22.32u ps=27.9u ; differential switch, on-resistance near a tenth of the reactance it switches
XR1P sw1_p band1 vss rhigh w=0.5u l=14u ; switch bias, 46 kohm, far above the tank so its loss is small
XR1N sw1_n band1 vss rhigh w=0.5u l=14u ; matches XR1P
XIN2 on2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; inverter, static load only
XIP2 on2 band2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; inverter, static load only
XC2P tank_p sw2_p cap_cmim w=11.6u l=11.6u ; four times the LSB
XC2N tank_n sw2_n cap_cmim w=11.6u l=11.6u ; matches XC2P
XS2 sw2_p on2 sw2_n vss sg13_lv_nmos w=40u l=0.13u ng=16 ad=5.8p as=6.525p pd=44.64u ps=50.22u ; differential switch, on-resistance near a tenth of the reactance it switches
XR2P sw2_p band2 vss rhigh w=0.5u l=14u ; switch bias, 46 kohm, far above the tank so its loss is small
XR2N sw2_n band2 vss rhigh w=0.5u l=14u ; matches XR2P

* INJECTION
XMI tank_p inj tank_n vss sg13_lv_nmos w=20u l=0.15u ng=10 ad=2.9p as=3.48p pd=22.9u ps=27.48u ; L=0.15u for a threshold 30 mV below minimum length, W for beta near 0.2 with the pulse_gate pulse

* WIRING
XCPP tank_p vss cparasitic c=15f ; tank_p rail across the bank and to the divider
XCPN tank_n vss cparasitic c=15f ; tank_n rail across the bank
XCPI inj vss cparasitic c=3f ; inj line
XCPVP var_p vss cparasitic c=3f ; varactor gate line
XCPVN var_n vss cparasitic c=3f ; varactor gate line
XCPS0 on0 vss cparasitic c=2f ; switch gate line
XCPS1 on1 vss cparasitic c=2f ; switch gate line
XCPS2 on2 vss cparasitic c=2f ; switch gate line
.ends vco_core
