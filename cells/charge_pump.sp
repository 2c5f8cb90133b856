.subckt charge_pump up up_b dn dn_b cp_en preset icp0 icp1 vctrl vmid ibias vdd vss

* ENABLE
XMIa cp_en_b cp_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; static, minimum
XMIb cp_en_b cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; static, minimum

* DOWN SOURCES
XMNref ibias ibias vss vss sg13_lv_nmos w=12u l=2u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u ; 25 uA diode, half a unit
XMNa nd ibias vss vss sg13_lv_nmos w=12u l=2u ng=1 m=2 ad=3.48p as=3.48p pd=24.58u ps=24.58u ; base 50 uA unit, 0.17 V saturation for the window bottom
XMNb nd ibias nsb vss sg13_lv_nmos w=12u l=2u ng=1 m=2 ad=3.48p as=3.48p pd=24.58u ps=24.58u ; icp0 unit, as XMNa
XMNsb nsb icp0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; code switch, 4 mV drop
XMNc nd ibias nsc vss sg13_lv_nmos w=12u l=2u ng=1 m=4 ad=3.48p as=3.48p pd=24.58u ps=24.58u ; icp1 unit, twice XMNa
XMNsc nsc icp1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=4 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; twice XMNsb, same drop

* UP SOURCE
* One device for every code. The replica amplifier sets vbp for the coded down current.
XMP pd vbp vdd vdd sg13_lv_pmos w=40u l=2u ng=4 m=8 ad=5.8p as=8.7p pd=41.16u ps=61.74u ; 200 uA at the window top, 640 um2 for matching

* REPLICA
* Half of the main sources with the same code switches, and half-size copies of the closed
* steering switches, so the replica sees the drops of the main branch.
XMRa rnd ibias vss vss sg13_lv_nmos w=12u l=2u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u ; half of XMNa
XMRb rnd ibias rsb vss sg13_lv_nmos w=12u l=2u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u ; half of XMNb
XMRsb rsb icp0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; half of XMNsb, same finger width
XMRc rnd ibias rsc vss sg13_lv_nmos w=12u l=2u ng=1 m=2 ad=3.48p as=3.48p pd=24.58u ps=24.58u ; half of XMNc
XMRsc rsc icp1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; half of XMNsc
XMNrx replica vdd rnd vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; half of XMdn
XMPrx replica vss rpd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u ; half of XMup
XMPr rpd vbp vdd vdd sg13_lv_pmos w=40u l=2u ng=4 m=4 ad=5.8p as=8.7p pd=41.16u ps=61.74u ; half of XMP

* REPLICA AMPLIFIER
* The loads run at the current density of XMP, so the amplifier rests with amn near vbp and
* has under 1 mV of systematic offset. At the window bottom the tail leaves saturation and
* the pair works in weak inversion, which keeps the gain.
XMA1 amn replica atn vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; long, low tail node at the window top
XMA2 vbp vctrl atn vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; as XMA1
XMA3 amn amn vdd vdd sg13_lv_pmos w=2.5u l=2u ng=1 ad=0.725p as=0.725p pd=5.58u ps=5.58u ; current density of XMP
XMA4 vbp amn vdd vdd sg13_lv_pmos w=2.5u l=2u ng=1 ad=0.725p as=0.725p pd=5.58u ps=5.58u ; as XMA3
XMA5 atn ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 2 uA tail for the amplifier and follower
XCc vbp replica cap_cmim w=28u l=28u ; 1.2 pF, splits the vbp and replica poles

* DUMP FOLLOWER
* Shares the amplifier tail and mirror. The diode settles where its current equals twice that
* of XMA1, so the dump node follows the replica node.
XMB1 dump dump atn vss sg13_lv_nmos w=1u l=4u ng=1 m=2 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; twice XMA1
XMB2 dump amn vdd vdd sg13_lv_pmos w=2.5u l=2u ng=1 m=2 ad=0.725p as=0.725p pd=5.58u ps=5.58u ; twice XMA3
XCd dump vss cap_cmim w=36u l=36u ; 2 pF, holds the dump node through a pulse

* SWITCH DRIVERS
* Each side has one gate and one inverter, and the output switch takes the first edge on
* both sides. up_b and dn are not connected, so each side takes its timing from one input
* and the lag of the PFD complements only shifts the down side as a whole. A switch turns
* over at a threshold that moves with vctrl, so the inverters are weak enough to give the
* dump switches the edge shape of the output switches. Sizes are set on the net charge per
* cycle.
XMDua gup up vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u ; nand, set for charge balance
XMDub gup cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; nand, static
XMDuc gup up xup vss sg13_lv_nmos w=1.8u l=0.13u ng=1 ad=0.522p as=0.522p pd=4.18u ps=4.18u ; nand, set for charge balance
XMDud xup cp_en vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1 ad=0.522p as=0.522p pd=4.18u ps=4.18u ; nand, as XMDuc
XMDue gupd gup vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.261p as=0.261p pd=2.38u ps=2.38u ; inverter, weak, close to the rise of gup
XMDuf gupd gup vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.1305p as=0.1305p pd=1.48u ps=1.48u ; inverter, weak
XMDda xdn dn_b vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=1 ad=1.595p as=1.595p pd=11.58u ps=11.58u ; nor, series pair, fast rise
XMDdb gdn cp_en_b xdn vdd sg13_lv_pmos w=5.5u l=0.13u ng=1 ad=1.595p as=1.595p pd=11.58u ps=11.58u ; nor, series pair
XMDdc gdn dn_b vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.203p as=0.203p pd=1.98u ps=1.98u ; nor, set for charge balance
XMDdd gdn cp_en_b vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.203p as=0.203p pd=1.98u ps=1.98u ; nor, as XMDdc
XMDde gdnd gdn vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u ; inverter, weak
XMDdf gdnd gdn vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.058p as=0.058p pd=0.98u ps=0.98u ; inverter, weak, matches the fall of gdn

* STEERING SWITCHES
* The switches are kept small for little channel charge. Near the window end where a switch
* is weakly driven it carries the current in saturation with a few hundred millivolts across
* it, and the replica copies that drop.
XMup vctrl gup pd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=2 ad=0.87p as=0.87p pd=6.58u ps=6.58u ; output, under 0.1 V at 200 uA at the window top
XMupd dump gupd pd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=2 ad=0.87p as=0.87p pd=6.58u ps=6.58u ; as XMup, same drop when idle
XMdn vctrl gdn nd vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; output, small for little channel charge
XMdnd dump gdnd nd vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; as XMdn

* PRESET
* NMOS only, because a PMOS junction on vctrl would add leakage at 125 C.
XMpre vctrl preset vmid vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; under 1 kohm at vmid

.ends charge_pump
